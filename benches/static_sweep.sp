Tubsteer static transfer, all 1024 codes
.include benches/static_circuit.spice

* switch gates from the rails, every code once in Gray order, so each step starts from
* the last solution
vindex index 0 0
.include benches/stimulus/static_sweep.sp

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(vbn)
print vbn_op
save outp outn
dc vindex 0 1023 1
let vdiff = v(outn) - v(outp)
set wr_singlescale
set wr_vecnames
wrdata static_sweep.txt vdiff
.endc
.end
