Tubsteer static transfer, all 1024 codes
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}
iref ref_top iref 39.10u

xbias avdd 0 iref vbn vbc rep tubsteer_bias
rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20
xarray 0 vbn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rep tubsteer_array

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

xswitch0 dvdd 0 b0 dp0 dn0 vbc outp outn tubsteer_switch weight=1
xswitch1 dvdd 0 b1 dp1 dn1 vbc outp outn tubsteer_switch weight=2
xswitch2 dvdd 0 b2 dp2 dn2 vbc outp outn tubsteer_switch weight=4
xswitch3 dvdd 0 b3 dp3 dn3 vbc outp outn tubsteer_switch weight=8
xswitch4 dvdd 0 b4 dp4 dn4 vbc outp outn tubsteer_switch weight=16
xswitch5 dvdd 0 b5 dp5 dn5 vbc outp outn tubsteer_switch weight=32
xswitch6 dvdd 0 b6 dp6 dn6 vbc outp outn tubsteer_switch weight=64
xswitch7 dvdd 0 b7 dp7 dn7 vbc outp outn tubsteer_switch weight=128
xswitch8 dvdd 0 b8 dp8 dn8 vbc outp outn tubsteer_switch weight=256
xswitch9 dvdd 0 b9 dp9 dn9 vbc outp outn tubsteer_switch weight=512

xrloadp avdd outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrloadn avdd outn sky130_fd_pr__res_generic_po w=4 l=8.18

* device bypass skips the units whose terminals did not move, which halves the
* sweep; DNL and INL of a sample agreed to seven digits with and without it.
* gmin 1e-10 keeps the cold corner out of gmin stepping when a bit turns off;
* it moved the levels of 128 codes at ss by at most 0.0015 LSB, as an offset
.option bypass=1 gmin=1e-10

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
wrdata static.txt vdiff
.endc
.end
