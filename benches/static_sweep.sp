Tubsteer static transfer, all 1024 codes
.include benches/static_circuit.spice

* switch gates from the rails. The sweep steps through the codes in Gray order, so each
* step flips one bit and starts from the last solution; index i drives code i xor (i >> 1)
vindex index 0 0
bdp0 dp0 0 v = {vdd} * abs((floor((v(index) + 0.25) / 1) - 2 * floor((v(index) + 0.25) / 2)) - (floor((v(index) + 0.25) / 2) - 2 * floor((v(index) + 0.25) / 4)))
bdn0 dn0 0 v = {vdd} - v(dp0)
bdp1 dp1 0 v = {vdd} * abs((floor((v(index) + 0.25) / 2) - 2 * floor((v(index) + 0.25) / 4)) - (floor((v(index) + 0.25) / 4) - 2 * floor((v(index) + 0.25) / 8)))
bdn1 dn1 0 v = {vdd} - v(dp1)
bdp2 dp2 0 v = {vdd} * abs((floor((v(index) + 0.25) / 4) - 2 * floor((v(index) + 0.25) / 8)) - (floor((v(index) + 0.25) / 8) - 2 * floor((v(index) + 0.25) / 16)))
bdn2 dn2 0 v = {vdd} - v(dp2)
bdp3 dp3 0 v = {vdd} * abs((floor((v(index) + 0.25) / 8) - 2 * floor((v(index) + 0.25) / 16)) - (floor((v(index) + 0.25) / 16) - 2 * floor((v(index) + 0.25) / 32)))
bdn3 dn3 0 v = {vdd} - v(dp3)
bdp4 dp4 0 v = {vdd} * abs((floor((v(index) + 0.25) / 16) - 2 * floor((v(index) + 0.25) / 32)) - (floor((v(index) + 0.25) / 32) - 2 * floor((v(index) + 0.25) / 64)))
bdn4 dn4 0 v = {vdd} - v(dp4)
bdp5 dp5 0 v = {vdd} * abs((floor((v(index) + 0.25) / 32) - 2 * floor((v(index) + 0.25) / 64)) - (floor((v(index) + 0.25) / 64) - 2 * floor((v(index) + 0.25) / 128)))
bdn5 dn5 0 v = {vdd} - v(dp5)
bdp6 dp6 0 v = {vdd} * abs((floor((v(index) + 0.25) / 64) - 2 * floor((v(index) + 0.25) / 128)) - (floor((v(index) + 0.25) / 128) - 2 * floor((v(index) + 0.25) / 256)))
bdn6 dn6 0 v = {vdd} - v(dp6)
bdp7 dp7 0 v = {vdd} * abs((floor((v(index) + 0.25) / 128) - 2 * floor((v(index) + 0.25) / 256)) - (floor((v(index) + 0.25) / 256) - 2 * floor((v(index) + 0.25) / 512)))
bdn7 dn7 0 v = {vdd} - v(dp7)
bdp8 dp8 0 v = {vdd} * abs((floor((v(index) + 0.25) / 256) - 2 * floor((v(index) + 0.25) / 512)) - (floor((v(index) + 0.25) / 512) - 2 * floor((v(index) + 0.25) / 1024)))
bdn8 dn8 0 v = {vdd} - v(dp8)
bdp9 dp9 0 v = {vdd} * abs((floor((v(index) + 0.25) / 512) - 2 * floor((v(index) + 0.25) / 1024)) - (floor((v(index) + 0.25) / 1024) - 2 * floor((v(index) + 0.25) / 2048)))
bdn9 dn9 0 v = {vdd} - v(dp9)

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
