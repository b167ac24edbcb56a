Tubsteer model currents: every source on one side with the outputs held, then the other side
.include benches/static_circuit.spice

* device bypass is off here, unlike the static circuit: a bypassed device keeps the
* current of its last evaluation, and the [id] read below moved bit 9 of the binary
* design by 35 nA at tt
.option bypass=0

* every gate from one of two levels, so one alter moves all sources
vgate_p gate_p 0 {vdd}
vgate_n gate_n 0 0
edp_t0 dp_t0 0 gate_p 0 1
edn_t0 dn_t0 0 gate_n 0 1
edp_t1 dp_t1 0 gate_p 0 1
edn_t1 dn_t1 0 gate_n 0 1
edp_t2 dp_t2 0 gate_p 0 1
edn_t2 dn_t2 0 gate_n 0 1
edp_t3 dp_t3 0 gate_p 0 1
edn_t3 dn_t3 0 gate_n 0 1
edp_t4 dp_t4 0 gate_p 0 1
edn_t4 dn_t4 0 gate_n 0 1
edp_t5 dp_t5 0 gate_p 0 1
edn_t5 dn_t5 0 gate_n 0 1
edp_t6 dp_t6 0 gate_p 0 1
edn_t6 dn_t6 0 gate_n 0 1
edp_t7 dp_t7 0 gate_p 0 1
edn_t7 dn_t7 0 gate_n 0 1
edp_t8 dp_t8 0 gate_p 0 1
edn_t8 dn_t8 0 gate_n 0 1
edp_t9 dp_t9 0 gate_p 0 1
edn_t9 dn_t9 0 gate_n 0 1
edp_t10 dp_t10 0 gate_p 0 1
edn_t10 dn_t10 0 gate_n 0 1
edp_t11 dp_t11 0 gate_p 0 1
edn_t11 dn_t11 0 gate_n 0 1
edp_t12 dp_t12 0 gate_p 0 1
edn_t12 dn_t12 0 gate_n 0 1
edp_t13 dp_t13 0 gate_p 0 1
edn_t13 dn_t13 0 gate_n 0 1
edp_t14 dp_t14 0 gate_p 0 1
edn_t14 dn_t14 0 gate_n 0 1
edp_b0 dp_b0 0 gate_p 0 1
edn_b0 dn_b0 0 gate_n 0 1
edp_b1 dp_b1 0 gate_p 0 1
edn_b1 dn_b1 0 gate_n 0 1
edp_b2 dp_b2 0 gate_p 0 1
edn_b2 dn_b2 0 gate_n 0 1
edp_b3 dp_b3 0 gate_p 0 1
edn_b3 dn_b3 0 gate_n 0 1
edp_b4 dp_b4 0 gate_p 0 1
edn_b4 dn_b4 0 gate_n 0 1
edp_b5 dp_b5 0 gate_p 0 1
edn_b5 dn_b5 0 gate_n 0 1

* outputs held at the midscale level, then a half swing either side of it
.param vout_mid={vdd - 0.0625}
vhold_p outp 0 {vout_mid}
vhold_n outn 0 {vout_mid}

.control
* the command bench appends the current prints here
