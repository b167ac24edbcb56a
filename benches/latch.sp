tubsteer latch, input buffer and clock driver


.include cells/tubsteer_latch.spice
.include cells/tubsteer_input_buffer.spice
.include cells/tubsteer_clock_driver.spice

* supplies, each block metered on its own branch
vdvdd dvdd 0 {vdd}
vmeter_clock dvdd dvdd_clock 0
vmeter_latch dvdd dvdd_latch 0
vmeter_buffer dvdd dvdd_buffer 0

* clock, 100 MS/s with rising edges at 2 ns + k 10 ns
vclk clk_source 0 pulse(0 {vdd} 2n 150p 150p 4.85n 10n)
rclk clk_source clk 1k
xclock dvdd_clock 0 clk lclk lclkb tubsteer_clock_driver

* tree wiring, 1 mm at 0.2 ff/um on each phase
xwire_lclk lclk 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xwire_lclkb lclkb 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* captured words 1 0 1 1 0 0 1 at edges 1 to 7
* data a changes 1 ns after the rising edge, b 1 ns before it, c at the falling edge
vdata_a data_a_source 0 pwl(0 0 3n 0 3.15n {vdd} 13n {vdd} 13.15n 0 23n 0 23.15n {vdd} 43n {vdd} 43.15n 0 63n 0 63.15n {vdd})
vdata_b data_b_source 0 pwl(0 0 11n 0 11.15n {vdd} 21n {vdd} 21.15n 0 31n 0 31.15n {vdd} 51n {vdd} 51.15n 0 71n 0 71.15n {vdd})
vdata_c data_c_source 0 pwl(0 0 7n 0 7.15n {vdd} 17n {vdd} 17.15n 0 27n 0 27.15n {vdd} 47n {vdd} 47.15n 0 67n 0 67.15n {vdd})
rdata_a data_a_source din_a 1k
rdata_b data_b_source din_b 1k
rdata_c data_c_source din_c 1k

* bits under test
xbuffer_a dvdd_buffer 0 din_a d_a tubsteer_input_buffer
xbuffer_b dvdd 0 din_b d_b tubsteer_input_buffer
xbuffer_c dvdd 0 din_c d_c tubsteer_input_buffer
xlatch_a dvdd_latch 0 lclk lclkb d_a dp_a dn_a tubsteer_latch
xlatch_b dvdd 0 lclk lclkb d_b dp_b dn_b tubsteer_latch
xlatch_c dvdd 0 lclk lclkb d_c dp_c dn_c tubsteer_latch

* 100 um of data wire, 20 ff
xwire_d_a d_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xwire_d_b d_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xwire_d_c d_c 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* the next stage: a bit-9 switch cell on each latch under test, its array current
* and vbl and vbc from bench sources that stand in for the array and the bias
.include cells/tubsteer_switch.spice
vvbl vbl 0 1.13
vvbc vbc 0 1.28
vout out 0 {vdd - 0.06}
icom_a com_a 0 625.6u
icom_b com_b 0 625.6u
icom_c com_c 0 625.6u
xswitch_a dvdd 0 com_a dp_a dn_a vbl vbc out out tubsteer_switch weight=512
xswitch_b dvdd 0 com_b dp_b dn_b vbl vbc out out tubsteer_switch weight=512
xswitch_c dvdd 0 com_c dp_c dn_c vbl vbc out out tubsteer_switch weight=512

* the other seven latches on the clock, data held low
xload_1 dvdd 0 lclk lclkb 0 dp_1 dn_1 tubsteer_latch
xload_2 dvdd 0 lclk lclkb 0 dp_2 dn_2 tubsteer_latch
xload_3 dvdd 0 lclk lclkb 0 dp_3 dn_3 tubsteer_latch
xload_4 dvdd 0 lclk lclkb 0 dp_4 dn_4 tubsteer_latch
xload_5 dvdd 0 lclk lclkb 0 dp_5 dn_5 tubsteer_latch
xload_6 dvdd 0 lclk lclkb 0 dp_6 dn_6 tubsteer_latch
xload_7 dvdd 0 lclk lclkb 0 dp_7 dn_7 tubsteer_latch

* start every slave in the state of its held data, away from the metastable point
.nodeset v(xlatch_a.q)=0 v(xlatch_a.qb)={vdd} v(xlatch_b.q)=0 v(xlatch_b.qb)={vdd} v(xlatch_c.q)=0 v(xlatch_c.qb)={vdd}
.nodeset v(xload_1.q)=0 v(xload_1.qb)={vdd} v(xload_2.q)=0 v(xload_2.qb)={vdd} v(xload_3.q)=0 v(xload_3.qb)={vdd}
.nodeset v(xload_4.q)=0 v(xload_4.qb)={vdd} v(xload_5.q)=0 v(xload_5.qb)={vdd} v(xload_6.q)=0 v(xload_6.qb)={vdd}
.nodeset v(xload_7.q)=0 v(xload_7.qb)={vdd}

.control
set num_threads=1
* strict error handling ends the run with status 1 when op or tran fails
set strict_errorhandling
option num_threads=1
save v(clk) v(lclk) v(lclkb) v(dvdd) v(dp_a) v(dn_a) v(dp_b) v(dn_b) v(dp_c) v(dn_c) i(vmeter_latch) i(vmeter_clock) i(vmeter_buffer)

op

tran 100p 76n
let supply = v(dvdd)[0]
let half = supply / 2

* rising data captured at edge 3, falling at edge 5
meas tran clk_rise when v(clk)=$&half rise=1 td=31n
meas tran cross_rise when v(dp_a)=v(dn_a) cross=1 td=32n
meas tran v_rise find v(dp_a) at=cross_rise
meas tran clk_fall when v(clk)=$&half rise=1 td=51n
meas tran cross_fall when v(dp_a)=v(dn_a) cross=1 td=52n
meas tran v_fall find v(dp_a) at=cross_fall

* lclk and lclkb crossing against each other at both clock edges
meas tran lclk_up when v(lclk)=$&half rise=1 td=31n
meas tran lclkb_down when v(lclkb)=$&half fall=1 td=31n
meas tran lclk_down when v(lclk)=$&half fall=1 td=36n
meas tran lclkb_up when v(lclkb)=$&half rise=1 td=36n

* currents over two clocks in which the data toggles every clock
meas tran i_latch avg i(vmeter_latch) from=12n to=32n
meas tran i_clock avg i(vmeter_clock) from=12n to=32n
meas tran i_buffer avg i(vmeter_buffer) from=12n to=32n

let cross_v = min(v_rise, v_fall)
let cross_frac = cross_v / supply
let delay_rise_ns = (cross_rise - clk_rise) * 1e9
let delay_fall_ns = (cross_fall - clk_fall) * 1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let clock_skew_ps = max(abs(lclk_up - lclkb_down), abs(lclk_down - lclkb_up)) * 1e12
let latch_ua = i_latch * 1e6
let clock_ua = i_clock * 1e6
let buffer_ua = i_buffer * 1e6

* every bit must hold its captured word near the rails from 1.5 ns after its edge to the next edge
compose expect values 1 0 1 1 0 0 1
let diff_a = v(dp_a) - v(dn_a)
let diff_b = v(dp_b) - v(dn_b)
let diff_c = v(dp_c) - v(dn_c)
let hold_frac = 1
let j = 0
while j lt 7
  let start = 3.5e-9 + 10e-9 * (j + 1)
  let stop = 12.1e-9 + 10e-9 * (j + 1)
  let window = (time ge start) * (time le stop)
  let outside = 10 * (1 - window)
  let want = 2 * expect[j] - 1
  let hold_frac = min(hold_frac, vecmin(want * diff_a * window + outside) / supply)
  let hold_frac = min(hold_frac, vecmin(want * diff_b * window + outside) / supply)
  let hold_frac = min(hold_frac, vecmin(want * diff_c * window + outside) / supply)
  let j = j + 1
end
let setup_ok = hold_frac gt 0.9

print cross_v cross_frac delay_ns delay_rise_ns delay_fall_ns clock_skew_ps
print latch_ua clock_ua buffer_ua hold_frac setup_ok
quit 0
.endc

.end
