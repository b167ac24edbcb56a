Tubsteer headroom at full scale, every switch gate from the rails, outputs at their full-scale low level
.include benches/static_circuit.spice

* code 1023: every source on outp
vdp_t0 dp_t0 0 {vdd}
vdn_t0 dn_t0 0 0
vdp_t1 dp_t1 0 {vdd}
vdn_t1 dn_t1 0 0
vdp_t2 dp_t2 0 {vdd}
vdn_t2 dn_t2 0 0
vdp_t3 dp_t3 0 {vdd}
vdn_t3 dn_t3 0 0
vdp_t4 dp_t4 0 {vdd}
vdn_t4 dn_t4 0 0
vdp_t5 dp_t5 0 {vdd}
vdn_t5 dn_t5 0 0
vdp_t6 dp_t6 0 {vdd}
vdn_t6 dn_t6 0 0
vdp_t7 dp_t7 0 {vdd}
vdn_t7 dn_t7 0 0
vdp_t8 dp_t8 0 {vdd}
vdn_t8 dn_t8 0 0
vdp_t9 dp_t9 0 {vdd}
vdn_t9 dn_t9 0 0
vdp_t10 dp_t10 0 {vdd}
vdn_t10 dn_t10 0 0
vdp_t11 dp_t11 0 {vdd}
vdn_t11 dn_t11 0 0
vdp_t12 dp_t12 0 {vdd}
vdn_t12 dn_t12 0 0
vdp_t13 dp_t13 0 {vdd}
vdn_t13 dn_t13 0 0
vdp_t14 dp_t14 0 {vdd}
vdn_t14 dn_t14 0 0
vdp_b0 dp_b0 0 {vdd}
vdn_b0 dn_b0 0 0
vdp_b1 dp_b1 0 {vdd}
vdn_b1 dn_b1 0 0
vdp_b2 dp_b2 0 {vdd}
vdn_b2 dn_b2 0 0
vdp_b3 dp_b3 0 {vdd}
vdn_b3 dn_b3 0 0
vdp_b4 dp_b4 0 {vdd}
vdn_b4 dn_b4 0 0
vdp_b5 dp_b5 0 {vdd}
vdn_b5 dn_b5 0 0

.control
* the command bench appends the operating point and the prints here
