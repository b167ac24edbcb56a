Tubsteer supply decoupling, impedance between each supply and vss at the chip behind the package
.include cells/tubsteer_decoupling.spice

* package: 2 nH and 0.1 ohm from each board supply to its pin
vavdd board_avdd 0 {vdd}
vdvdd board_dvdd 0 {vdd}
lavdd board_avdd avdd_series 2n
ravdd avdd_series avdd 0.1
ldvdd board_dvdd dvdd_series 2n
rdvdd dvdd_series dvdd 0.1
lvss 0 vss_series 2n
rvss vss_series vss 0.1
xdecoupling avdd dvdd vss tubsteer_decoupling

* test currents between each supply and vss at the chip, one at a time
iavdd avdd vss dc 0 ac 0
idvdd dvdd vss dc 0 ac 0

* the same cell on ideal supplies for its capacitance
vavdd_ideal avdd_ideal 0 {vdd} ac 0
vdvdd_ideal dvdd_ideal 0 {vdd} ac 0
xideal avdd_ideal dvdd_ideal 0 tubsteer_decoupling

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vdvdd_op = v(dvdd)
print vdvdd_op

alter idvdd acmag = 1
alter vdvdd_ideal acmag = 1
ac dec 100 1meg 1g
let z_dvdd = mag(v(dvdd) - v(vss))
meas ac z_dvdd_peak_ohm max z_dvdd
meas ac f_dvdd_peak_hz max_at z_dvdd
let y_dvdd_ideal = imag(i(vdvdd_ideal))
meas ac y_dvdd_1mhz_s find y_dvdd_ideal at=1meg
let c_dvdd = abs(y_dvdd_1mhz_s) / (2 * pi * 1e6)
let q_dvdd = z_dvdd_peak_ohm / sqrt(4e-9 / c_dvdd)
let f_dvdd_peak_mhz = f_dvdd_peak_hz / 1e6
let c_dvdd_pf = c_dvdd * 1e12
meas ac z_dvdd_100mhz_ohm find z_dvdd at=100meg
print c_dvdd_pf f_dvdd_peak_mhz q_dvdd

alter idvdd acmag = 0
alter vdvdd_ideal acmag = 0
alter iavdd acmag = 1
alter vavdd_ideal acmag = 1
ac dec 100 1meg 1g
let z_avdd = mag(v(avdd) - v(vss))
meas ac z_avdd_peak_ohm max z_avdd
meas ac f_avdd_peak_hz max_at z_avdd
let y_avdd_ideal = imag(i(vavdd_ideal))
meas ac y_avdd_1mhz_s find y_avdd_ideal at=1meg
let c_avdd = abs(y_avdd_1mhz_s) / (2 * pi * 1e6)
let q_avdd = z_avdd_peak_ohm / sqrt(4e-9 / c_avdd)
let f_avdd_peak_mhz = f_avdd_peak_hz / 1e6
let c_avdd_pf = c_avdd * 1e12
print c_avdd_pf f_avdd_peak_mhz q_avdd
.endc
.end
