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
xarray 0 vbn line_t0 line_t1 line_t2 line_t3 line_t4 line_t5 line_t6 line_t7 line_t8 line_t9 line_t10 line_t11 line_t12 line_t13 line_t14 line_b0 line_b1 line_b2 line_b3 line_b4 line_b5 rep tubsteer_array

* code 1023 from the rails
xswitch_t0 dvdd 0 line_t0 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t1 dvdd 0 line_t1 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t2 dvdd 0 line_t2 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t3 dvdd 0 line_t3 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t4 dvdd 0 line_t4 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t5 dvdd 0 line_t5 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t6 dvdd 0 line_t6 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t7 dvdd 0 line_t7 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t8 dvdd 0 line_t8 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t9 dvdd 0 line_t9 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t10 dvdd 0 line_t10 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t11 dvdd 0 line_t11 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t12 dvdd 0 line_t12 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t13 dvdd 0 line_t13 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t14 dvdd 0 line_t14 dvdd 0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_b0 dvdd 0 line_b0 dvdd 0 vbl vbc outp outn tubsteer_switch weight=1
xswitch_b1 dvdd 0 line_b1 dvdd 0 vbl vbc outp outn tubsteer_switch weight=2
xswitch_b2 dvdd 0 line_b2 dvdd 0 vbl vbc outp outn tubsteer_switch weight=4
xswitch_b3 dvdd 0 line_b3 dvdd 0 vbl vbc outp outn tubsteer_switch weight=8
xswitch_b4 dvdd 0 line_b4 dvdd 0 vbl vbc outp outn tubsteer_switch weight=16
xswitch_b5 dvdd 0 line_b5 dvdd 0 vbl vbc outp outn tubsteer_switch weight=32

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
