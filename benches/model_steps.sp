Tubsteer model timing: each source alone turns on and off, switch outputs metered
.include benches/harness.spice
.include benches/latch_inputs.spice
.include benches/stimulus/steps.sp
xdut avdd dvdd 0 iref clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 outp outn tubsteer_metered

* test currents into the load nodes for the AC runs, one node at a time; no DC, so the
* transient does not see them
iloadn 0 outn dc 0 ac 1
iloadp 0 outp dc 0 ac 0

.control
* the command bench appends the operating point, the load and the transient here
