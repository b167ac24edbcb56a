Tubsteer coherent tone, whole DAC at 100 MS/s
.include cells/tubsteer_core.spice
.include benches/harness.spice
.include benches/latch_inputs.spice
.include benches/stimulus/tone.sp
xtrim avdd 0 iref 0 0 0 0 0 iref_core tubsteer_trim
xdut avdd dvdd 0 iref_core clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 outp outn tubsteer_core

* reltol 1e-3 here: dividing it by ten moves SFDR by less than 0.5 dB (run-time notes),
* and tstep 1 ns lets the error control place the points between edges
.option reltol=1e-3

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.vbn)
print vbn_op
save outp outn xdut.vbn avdd dvdd ref_top vavdd#branch vdvdd#branch vref_supply#branch
tran 1n 1330n
let vdiff = v(outn) - v(outp)
let vbn = v(xdut.vbn)
let current_avdd = i(vavdd)
let current_dvdd = i(vdvdd)
let current_reference = i(vref_supply)
let voltage_avdd = v(avdd)
let voltage_dvdd = v(dvdd)
let voltage_reference = v(ref_top)
set wr_singlescale
set wr_vecnames
wrdata tone.txt vdiff vbn current_avdd current_dvdd current_reference voltage_avdd voltage_dvdd voltage_reference
.endc
.end
