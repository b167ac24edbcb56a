Tubsteer function, whole DAC at 100 MS/s
.include cells/tubsteer_core.spice
.include cells/tubsteer.spice
.include benches/harness.spice
.include benches/host_inputs.spice
.include benches/stimulus/function.sp
* trim code 0: trim4 to trim0 on vss
xdut avdd dvdd 0 iref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 0 0 0 0 outp outn tubsteer

* reltol 1e-3 and tstep 1 ns: against 1e-4 and 0.1 ns the errors moved by less than 0.001 LSB
* at tt and the run took half the time
.option reltol=1e-3

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.xcore.vbn)
print vbn_op
save outp outn avdd dvdd ref_top vavdd#branch vdvdd#branch vref_supply#branch
tran 1n 250n
let vdiff = v(outn) - v(outp)
let current_avdd = i(vavdd)
let current_dvdd = i(vdvdd)
let current_reference = i(vref_supply)
let voltage_avdd = v(avdd)
let voltage_dvdd = v(dvdd)
let voltage_reference = v(ref_top)
set wr_singlescale
set wr_vecnames
wrdata function.txt vdiff current_avdd current_dvdd current_reference voltage_avdd voltage_dvdd voltage_reference
.endc
.end
