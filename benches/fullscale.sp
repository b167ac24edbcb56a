Tubsteer full-scale current at code 1023
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}
iref ref_top iref 39.10u

* full-scale trim at code 0
xtrim avdd 0 iref 0 0 0 0 0 iref_core tubsteer_trim
xbias avdd 0 iref_core vbn vbl vbc rep tubsteer_bias
rtie iref_core vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20
xarray 0 vbn line_t0 line_t1 line_t2 line_t3 line_t4 line_t5 line_t6 line_t7 line_t8 line_t9 line_t10 line_t11 line_t12 line_t13 line_t14 line_b0 line_b1 line_b2 line_b3 line_b4 line_b5 rep tubsteer_array

* code 1023: every switch gate from the rails, all current into outp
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
