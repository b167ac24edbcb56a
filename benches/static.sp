Tubsteer static transfer by superposition of the single bits
.include benches/static_circuit.spice

* one DC step each for code 0, every single bit and the check codes, each step
* turning one bit on or off from the last solution; 1023 and 511 check that the bits add
vindex index 0 0
.include benches/stimulus/static.sp

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(vbn)
print vbn_op
save outp outn
dc vindex 0 21 1
let vdiff = v(outn) - v(outp)
set wr_singlescale
set wr_vecnames
wrdata static.txt vdiff
.endc
.end
