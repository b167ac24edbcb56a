Tubsteer model currents: every bit on one side with the outputs held, then the other side
.include benches/static_circuit.spice

* device bypass is off here, unlike the static circuit: a bypassed device keeps the
* current of its last evaluation, and the [id] read below moved bit 9 by 35 nA at tt
.option bypass=0

* every gate from one of two levels, so one alter moves all bits
vgate_p gate_p 0 {vdd}
vgate_n gate_n 0 0
edp0 dp0 0 gate_p 0 1
edn0 dn0 0 gate_n 0 1
edp1 dp1 0 gate_p 0 1
edn1 dn1 0 gate_n 0 1
edp2 dp2 0 gate_p 0 1
edn2 dn2 0 gate_n 0 1
edp3 dp3 0 gate_p 0 1
edn3 dn3 0 gate_n 0 1
edp4 dp4 0 gate_p 0 1
edn4 dn4 0 gate_n 0 1
edp5 dp5 0 gate_p 0 1
edn5 dn5 0 gate_n 0 1
edp6 dp6 0 gate_p 0 1
edn6 dn6 0 gate_n 0 1
edp7 dp7 0 gate_p 0 1
edn7 dn7 0 gate_n 0 1
edp8 dp8 0 gate_p 0 1
edn8 dn8 0 gate_n 0 1
edp9 dp9 0 gate_p 0 1
edn9 dn9 0 gate_n 0 1

* outputs held at the midscale level, then a half swing either side of it
.param vout_mid={vdd - 0.0625}
vhold_p outp 0 {vout_mid}
vhold_n outn 0 {vout_mid}

.control
* the command bench appends the current prints here
