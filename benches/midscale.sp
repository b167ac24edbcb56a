Tubsteer midscale transitions, whole DAC at 100 MS/s
.include cells/tubsteer.spice
.include benches/harness.spice
.include benches/stimulus/midscale.sp
xdut avdd dvdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn tubsteer

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.vbn)
print vbn_op
save outp outn
tran 0.05n 105n
let vdiff = v(outn) - v(outp)
let vcommon = (v(outn) + v(outp)) / 2
set wr_singlescale
set wr_vecnames
wrdata midscale.txt vdiff vcommon
.endc
.end
