Tubsteer bias loop gain, Tian injection at the tie between iref and vbn
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}
iref ref_top iref dc 39.10u ac 0

* the loop is opened between the tie resistor and vbn, with both sides loaded
xbias avdd 0 iref vbn vbl vbc rep tubsteer_bias
rtie iref tie sky130_fd_pr__res_generic_m1 w=0.5 l=20
vinject tie vbn dc 0 ac 0
iinject 0 tie dc 0 ac 0
xarray 0 vbn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rep tubsteer_array

* code 1023 from the rails
xswitch0 dvdd 0 b0 dvdd 0 vbl vbc outp outn tubsteer_switch weight=1
xswitch1 dvdd 0 b1 dvdd 0 vbl vbc outp outn tubsteer_switch weight=2
xswitch2 dvdd 0 b2 dvdd 0 vbl vbc outp outn tubsteer_switch weight=4
xswitch3 dvdd 0 b3 dvdd 0 vbl vbc outp outn tubsteer_switch weight=8
xswitch4 dvdd 0 b4 dvdd 0 vbl vbc outp outn tubsteer_switch weight=16
xswitch5 dvdd 0 b5 dvdd 0 vbl vbc outp outn tubsteer_switch weight=32
xswitch6 dvdd 0 b6 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch7 dvdd 0 b7 dvdd 0 vbl vbc outp outn tubsteer_switch weight=128
xswitch8 dvdd 0 b8 dvdd 0 vbl vbc outp outn tubsteer_switch weight=256
xswitch9 dvdd 0 b9 dvdd 0 vbl vbc outp outn tubsteer_switch weight=512

* loads
xrloadp avdd outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrloadn avdd outn sky130_fd_pr__res_generic_po w=4 l=8.18

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_v = v(vbn)
print vbn_v

* replica transconductance: vbn at the reference current 0.5 % low and high
dc iref 38.9045u 39.2955u 0.391u
set wr_singlescale
set wr_vecnames
wrdata loop_replica.txt v(vbn)

* voltage injection, then current injection, into the tie
alter vinject acmag=1
ac dec 20 10 10g
alter vinject acmag=0
alter iinject acmag=1
ac dec 20 10 10g

* node admittance seen from the reference source, loop closed: gm + j w C below the
* second pole, so its imaginary part gives C apart from the loop-gain runs
alter iinject acmag=0
alter iref acmag=1
ac dec 20 10 10g

let driver_re = real(ac1.tie)
let driver_im = imag(ac1.tie)
let load_re = real(ac1.vbn)
let load_im = imag(ac1.vbn)
let through_re = real(ac2.vinject#branch)
let through_im = imag(ac2.vinject#branch)
let node_re = real(v(iref))
let node_im = imag(v(iref))
wrdata loop_gain.txt driver_re driver_im load_re load_im through_re through_im node_re node_im
.endc
.end
