Tubsteer full-scale current at code 1023
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}
iref ref_top iref 39.10u

xbias avdd 0 iref vbn vbl vbc rep tubsteer_bias
rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20
xarray 0 vbn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rep tubsteer_array

* code 1023: every switch gate from the rails, all current into outp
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

* loads, with a sense source in each so the full-scale current is read directly
vsensep avdd loadp 0
vsensen avdd loadn 0
xrloadp loadp outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrloadn loadn outn sky130_fd_pr__res_generic_po w=4 l=8.18

.control
* spice3 gmin stepping in 100 steps: at ff and -40 C the dynamic stepping and the
* source stepping failed, and ngspice then took the end of a 10 us transient, before
* the bias had settled (about 12 us); a fallback now runs 100 us
optran 1 100 1 100n 100u 0
op
let full_scale = i(vsensep) + i(vsensen)
let fs_error_pct = 100 * (full_scale - 1.25e-3) / 1.25e-3
print full_scale
print fs_error_pct
.endc
.end
