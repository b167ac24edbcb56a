Tubsteer function, whole DAC at 100 MS/s
.include cells/tubsteer_core.spice
.include benches/harness.spice
.include benches/stimulus/function.sp
xdut avdd dvdd 0 iref clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 outp outn tubsteer_core

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.vbn)
print vbn_op
save outp outn
tran 0.1n 200n
let vdiff = v(outn) - v(outp)
set wr_singlescale
set wr_vecnames
wrdata function.txt vdiff
.endc
.end
