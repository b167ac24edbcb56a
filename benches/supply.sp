Tubsteer coherent tone through the package, whole DAC at 100 MS/s
.include cells/tubsteer_core.spice
.include benches/harness.spice
.include benches/latch_inputs.spice
.include benches/stimulus/tone.sp

* the harness's supplies, avdd, dvdd and ground 0, are the board's. The output loads
* return to the board's avdd, the load capacitors and the sources of clk, the latch
* inputs and the reference to board ground, so only the chip is behind the package
lavdd avdd avdd_series 2n
ravdd avdd_series pin_avdd 0.1
ldvdd dvdd dvdd_series 2n
rdvdd dvdd_series pin_dvdd 0.1
lvss 0 vss_series 2n
rvss vss_series pin_vss 0.1
xtrim pin_avdd pin_vss iref pin_vss pin_vss pin_vss pin_vss pin_vss iref_core tubsteer_trim
xdut pin_avdd pin_dvdd pin_vss iref_core clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 outp outn tubsteer_core

* the tone deck's tolerances and time step
.option reltol=1e-3

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.vbn)
print vbn_op
save outp outn xdut.vbn pin_avdd pin_dvdd pin_vss avdd dvdd ref_top vavdd#branch vdvdd#branch vref_supply#branch
tran 1n 1330n
let vdiff = v(outn) - v(outp)
* vbn against the chip's own vss, which moves with the package
let vbn = v(xdut.vbn) - v(pin_vss)
let current_avdd = i(vavdd)
let current_dvdd = i(vdvdd)
let current_reference = i(vref_supply)
let voltage_avdd = v(avdd)
let voltage_dvdd = v(dvdd)
let voltage_reference = v(ref_top)
let chip_avdd = v(pin_avdd) - v(pin_vss)
let chip_dvdd = v(pin_dvdd) - v(pin_vss)
let chip_vss = v(pin_vss)
set wr_singlescale
set wr_vecnames
wrdata supply.txt vdiff vbn current_avdd current_dvdd current_reference voltage_avdd voltage_dvdd voltage_reference chip_avdd chip_dvdd chip_vss
.endc
.end
