Tubsteer headroom at full scale, every switch gate from the rails, outputs at their full-scale low level
.include benches/static_circuit.spice

* code 1023: every bit on outp
vdp0 dp0 0 {vdd}
vdn0 dn0 0 0
vdp1 dp1 0 {vdd}
vdn1 dn1 0 0
vdp2 dp2 0 {vdd}
vdn2 dn2 0 0
vdp3 dp3 0 {vdd}
vdn3 dn3 0 0
vdp4 dp4 0 {vdd}
vdn4 dn4 0 0
vdp5 dp5 0 {vdd}
vdn5 dn5 0 0
vdp6 dp6 0 {vdd}
vdn6 dn6 0 0
vdp7 dp7 0 {vdd}
vdn7 dn7 0 0
vdp8 dp8 0 {vdd}
vdn8 dn8 0 0
vdp9 dp9 0 {vdd}
vdn9 dn9 0 0

.control
* the command bench appends the operating point and the prints here
