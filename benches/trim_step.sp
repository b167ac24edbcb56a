Tubsteer bias settling after a full-range trim change
* the trim steps from -16 (10000) to +15 (01111) at 2 us and back at 42 us, with 1 ns edges
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}
iref ref_top iref 39.10u
* the pins follow 0 and 1 on the select sources, scaled to the supply
vselect0 select0 0 dc 0 pwl(0 0 2u 0 2.001u 1 42u 1 42.001u 0)
vselect1 select1 0 dc 0 pwl(0 0 2u 0 2.001u 1 42u 1 42.001u 0)
vselect2 select2 0 dc 0 pwl(0 0 2u 0 2.001u 1 42u 1 42.001u 0)
vselect3 select3 0 dc 0 pwl(0 0 2u 0 2.001u 1 42u 1 42.001u 0)
vselect4 select4 0 dc 1 pwl(0 1 2u 1 2.001u 0 42u 0 42.001u 1)
etrim0 trim0 0 select0 0 {vdd}
etrim1 trim1 0 select1 0 {vdd}
etrim2 trim2 0 select2 0 {vdd}
etrim3 trim3 0 select3 0 {vdd}
etrim4 trim4 0 select4 0 {vdd}

xtrim avdd 0 iref trim0 trim1 trim2 trim3 trim4 iref_core tubsteer_trim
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
* vbn at both codes from operating points, then the transient from the first
op
alter vselect0 dc = 1
alter vselect1 dc = 1
alter vselect2 dc = 1
alter vselect3 dc = 1
alter vselect4 dc = 0
op
alter vselect0 dc = 0
alter vselect1 dc = 0
alter vselect2 dc = 0
alter vselect3 dc = 0
alter vselect4 dc = 1
* a failed operating point leaves no vector, and the error voids the run
let vbn_bottom = op1.vbn
let vbn_top = op2.vbn
print vbn_bottom vbn_top

save vbn trim4
tran 1u 82u 0 0.1u
let bottom = 0 * time + op1.vbn
let top = 0 * time + op2.vbn
set wr_singlescale
set wr_vecnames
wrdata trim_step.txt v(vbn) v(trim4) bottom top
.endc
.end
