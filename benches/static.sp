Tubsteer static transfer by superposition of the single sources
.include benches/static_circuit.spice

* one DC step each for all sources off, every source alone and the check codes, each
* step turning one source on or off from the last solution; 1023, 511 and 512 check that they add
vindex index 0 0
.include benches/stimulus/static.sp

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(vbn)
print vbn_op
save outp outn
dc vindex 0 44 1
let vdiff = v(outn) - v(outp)
set wr_singlescale
set wr_vecnames
wrdata static.txt vdiff
.endc
.end
