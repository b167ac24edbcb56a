Tubsteer bias start-up from zero, removal and return of the reference current
* supplies and reference ramp up together in 1 us, the reference is removed at 50 us
* and restored at 151 us, just after the 100 us reading
vavdd avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vdvdd dvdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref_supply ref_top 0 dc {vdd} pwl(0 0 1u {vdd})
iref ref_top iref dc 39.10u pwl(0 0 1u 39.10u 50u 39.10u 50.005u 0 151u 0 151.005u 39.10u)

* full-scale trim at code 0
xtrim avdd 0 iref 0 0 0 0 0 iref_core tubsteer_trim
xbias avdd 0 iref_core vbn vbl vbc rep tubsteer_bias
rtie iref_core vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20
xarray 0 vbn line_t0 line_t1 line_t2 line_t3 line_t4 line_t5 line_t6 line_t7 line_t8 line_t9 line_t10 line_t11 line_t12 line_t13 line_t14 line_b0 line_b1 line_b2 line_b3 line_b4 line_b5 rep tubsteer_array

* code 1023 from the rails, all current into outp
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

* loads, with a sense source in each
vsensep avdd loadp 0
vsensen avdd loadn 0
xrloadp loadp outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrloadn loadn outn sky130_fd_pr__res_generic_po w=4 l=8.18

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_v = v(vbn)
print vbn_v

* the operating point holds the final vbn; the transient starts from zero.
* A 0.5 us max step put the settling time 0.1 us early, 0.1 us is within 0.01 us of 0.02 us.
save vbn vsensep#branch vsensen#branch vref_supply#branch
tran 1u 200u 0 0.1u uic
let vbn_final = 0 * time + op1.vbn
let output = i(vsensep) + i(vsensen)
let reference = -i(vref_supply)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vbn) vbn_final output reference
.endc
.end
