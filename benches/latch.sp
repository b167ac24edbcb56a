tubsteer latch, input buffer and clock driver on unary switch cells

.param ilsb=1.2219u

.include cells/tubsteer_latch.spice
.include cells/tubsteer_input_buffer.spice
.include cells/tubsteer_clock_driver.spice
.include cells/tubsteer_switch.spice
.include cells/tubsteer_bias.spice

* array stand-in, one instance a unit as in tubsteer_array
.subckt bench_units1 drain vbn vss
xunit drain vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends bench_units1
.subckt bench_units2 drain vbn vss
xa drain vbn vss bench_units1
xb drain vbn vss bench_units1
.ends bench_units2
.subckt bench_units4 drain vbn vss
xa drain vbn vss bench_units2
xb drain vbn vss bench_units2
.ends bench_units4
.subckt bench_units8 drain vbn vss
xa drain vbn vss bench_units4
xb drain vbn vss bench_units4
.ends bench_units8
.subckt bench_units16 drain vbn vss
xa drain vbn vss bench_units8
xb drain vbn vss bench_units8
.ends bench_units16
.subckt bench_units32 drain vbn vss
xa drain vbn vss bench_units16
xb drain vbn vss bench_units16
.ends bench_units32
.subckt bench_units64 drain vbn vss
xa drain vbn vss bench_units32
xb drain vbn vss bench_units32
.ends bench_units64

* supplies, each digital block metered on its own branch
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vmeter_clock dvdd dvdd_clock 0
vmeter_latch dvdd dvdd_latch 0
vmeter_buffer dvdd dvdd_buffer 0

* bias on a 32-unit replica, as in the core
vref_supply ref_top 0 {vdd}
iref ref_top iref {32*ilsb}
xbias avdd 0 iref vbn vbl vbc rep tubsteer_bias
rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20
xreplica rep vbn 0 bench_units32

* clock, 100 MS/s, rising edges at 2 ns + k 10 ns and falling edges at 7 ns + k 10 ns
vclk clk_source 0 pulse(0 {vdd} 2n 150p 150p 4.85n 10n)
rclk clk_source clk 1k
xclock dvdd_clock 0 clk lclk lclkb tubsteer_clock_driver

* tree wiring to 21 latches, 2 mm at 0.2 ff/um on each phase
xwire_lclk lclk 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
xwire_lclkb lclkb 0 sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95

* captured words 1 0 1 1 0 0 1 at the falling edges 1 to 7 (17 ns to 77 ns)
* a changes 1 ns after the rising edge, as the decoder's flip-flops give it;
* b 1 ns before the falling edge (setup); c 1 ns after the falling edge before (hold)
vdata_a data_a_source 0 pwl(0 0 13n 0 13.15n {vdd} 23n {vdd} 23.15n 0 33n 0 33.15n {vdd} 53n {vdd} 53.15n 0 73n 0 73.15n {vdd})
vdata_b data_b_source 0 pwl(0 0 16n 0 16.15n {vdd} 26n {vdd} 26.15n 0 36n 0 36.15n {vdd} 56n {vdd} 56.15n 0 76n 0 76.15n {vdd})
vdata_c data_c_source 0 pwl(0 0 8n 0 8.15n {vdd} 18n {vdd} 18.15n 0 28n 0 28.15n {vdd} 48n {vdd} 48.15n 0 68n 0 68.15n {vdd})
rdata_a data_a_source din_a 1k
rdata_b data_b_source din_b 1k
rdata_c data_c_source din_c 1k

* latches under test, clocked as in the core: lclkb on the lclk port, so each
* master is transparent while clk is high and the outputs follow the falling edge
xbuffer_a dvdd_buffer 0 din_a d_a tubsteer_input_buffer
xbuffer_b dvdd 0 din_b d_b tubsteer_input_buffer
xbuffer_c dvdd 0 din_c d_c tubsteer_input_buffer
xlatch_a dvdd_latch 0 lclkb lclk d_a dp_a dn_a tubsteer_latch
xlatch_b dvdd 0 lclkb lclk d_b dp_b dn_b tubsteer_latch
xlatch_c dvdd 0 lclkb lclk d_c dp_c dn_c tubsteer_latch

* 100 um of data wire, 20 ff
xwire_d_a d_a 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xwire_d_b d_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xwire_d_c d_c 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01

* the next stage: a unary switch cell on its 64 units behind each latch under test
vout out 0 {vdd - 0.06}
xline_a line_a vbn 0 bench_units64
xline_b line_b vbn 0 bench_units64
xline_c line_c vbn 0 bench_units64
xswitch_a dvdd 0 line_a dp_a dn_a vbl vbc out out tubsteer_switch weight=64
xswitch_b dvdd 0 line_b dp_b dn_b vbl vbc out out tubsteer_switch weight=64
xswitch_c dvdd 0 line_c dp_c dn_c vbl vbc out out tubsteer_switch weight=64

* the other eighteen latches on the clock, data held low
xload_1 dvdd 0 lclkb lclk 0 dp_1 dn_1 tubsteer_latch
xload_2 dvdd 0 lclkb lclk 0 dp_2 dn_2 tubsteer_latch
xload_3 dvdd 0 lclkb lclk 0 dp_3 dn_3 tubsteer_latch
xload_4 dvdd 0 lclkb lclk 0 dp_4 dn_4 tubsteer_latch
xload_5 dvdd 0 lclkb lclk 0 dp_5 dn_5 tubsteer_latch
xload_6 dvdd 0 lclkb lclk 0 dp_6 dn_6 tubsteer_latch
xload_7 dvdd 0 lclkb lclk 0 dp_7 dn_7 tubsteer_latch
xload_8 dvdd 0 lclkb lclk 0 dp_8 dn_8 tubsteer_latch
xload_9 dvdd 0 lclkb lclk 0 dp_9 dn_9 tubsteer_latch
xload_10 dvdd 0 lclkb lclk 0 dp_10 dn_10 tubsteer_latch
xload_11 dvdd 0 lclkb lclk 0 dp_11 dn_11 tubsteer_latch
xload_12 dvdd 0 lclkb lclk 0 dp_12 dn_12 tubsteer_latch
xload_13 dvdd 0 lclkb lclk 0 dp_13 dn_13 tubsteer_latch
xload_14 dvdd 0 lclkb lclk 0 dp_14 dn_14 tubsteer_latch
xload_15 dvdd 0 lclkb lclk 0 dp_15 dn_15 tubsteer_latch
xload_16 dvdd 0 lclkb lclk 0 dp_16 dn_16 tubsteer_latch
xload_17 dvdd 0 lclkb lclk 0 dp_17 dn_17 tubsteer_latch
xload_18 dvdd 0 lclkb lclk 0 dp_18 dn_18 tubsteer_latch

* start every slave in the state of its held data, away from the metastable point
.nodeset v(xlatch_a.q)=0 v(xlatch_a.qb)={vdd} v(xlatch_b.q)=0 v(xlatch_b.qb)={vdd} v(xlatch_c.q)=0 v(xlatch_c.qb)={vdd}
.nodeset v(xload_1.q)=0 v(xload_1.qb)={vdd} v(xload_2.q)=0 v(xload_2.qb)={vdd} v(xload_3.q)=0 v(xload_3.qb)={vdd}
.nodeset v(xload_4.q)=0 v(xload_4.qb)={vdd} v(xload_5.q)=0 v(xload_5.qb)={vdd} v(xload_6.q)=0 v(xload_6.qb)={vdd}
.nodeset v(xload_7.q)=0 v(xload_7.qb)={vdd} v(xload_8.q)=0 v(xload_8.qb)={vdd} v(xload_9.q)=0 v(xload_9.qb)={vdd}
.nodeset v(xload_10.q)=0 v(xload_10.qb)={vdd} v(xload_11.q)=0 v(xload_11.qb)={vdd} v(xload_12.q)=0 v(xload_12.qb)={vdd}
.nodeset v(xload_13.q)=0 v(xload_13.qb)={vdd} v(xload_14.q)=0 v(xload_14.qb)={vdd} v(xload_15.q)=0 v(xload_15.qb)={vdd}
.nodeset v(xload_16.q)=0 v(xload_16.qb)={vdd} v(xload_17.q)=0 v(xload_17.qb)={vdd} v(xload_18.q)=0 v(xload_18.qb)={vdd}

.control
set num_threads=1
* strict error handling ends the run with status 1 when op or tran fails
set strict_errorhandling
option num_threads=1
save v(clk) v(lclk) v(lclkb) v(dvdd) v(dp_a) v(dn_a) v(dp_b) v(dn_b) v(dp_c) v(dn_c) i(vmeter_latch) i(vmeter_clock) i(vmeter_buffer)
save v(xswitch_a.com) @m.xswitch_a.xswp.msky130_fd_pr__nfet_01v8[vth] @m.xswitch_a.xswn.msky130_fd_pr__nfet_01v8[vth]

op

* bound of the crossing: a switch conducts only once its gate passes com by its
* threshold, taken with body effect at the operating point
let com_v = v(xswitch_a.com)
let vth_sw = max(@m.xswitch_a.xswp.msky130_fd_pr__nfet_01v8[vth], @m.xswitch_a.xswn.msky130_fd_pr__nfet_01v8[vth])
let supply = v(dvdd)
let bound = (com_v + vth_sw)/supply + 0.05
set bound_text = "$&bound"
set com_text = "$&com_v"
set vth_text = "$&vth_sw"

tran 100p 86n
let bound = $bound_text
let com_v = $com_text
let vth_sw = $vth_text
let supply = v(dvdd)[0]
let half = supply / 2

* rising data captured at falling edge 3, falling data at falling edge 5
meas tran clk_rise when v(clk)=$&half fall=1 td=36n
meas tran cross_rise when v(dp_a)=v(dn_a) cross=1 td=37n
meas tran v_rise find v(dp_a) at=cross_rise
meas tran clk_fall when v(clk)=$&half fall=1 td=56n
meas tran cross_fall when v(dp_a)=v(dn_a) cross=1 td=57n
meas tran v_fall find v(dp_a) at=cross_fall

* lclk and lclkb crossing against each other at both clock edges
meas tran lclk_up when v(lclk)=$&half rise=1 td=31n
meas tran lclkb_down when v(lclkb)=$&half fall=1 td=31n
meas tran lclk_down when v(lclk)=$&half fall=1 td=36n
meas tran lclkb_up when v(lclkb)=$&half rise=1 td=36n

* currents over two clocks in which the data toggles every clock
meas tran i_latch avg i(vmeter_latch) from=17n to=37n
meas tran i_clock avg i(vmeter_clock) from=17n to=37n
meas tran i_buffer avg i(vmeter_buffer) from=17n to=37n

let cross_v = min(v_rise, v_fall)
let cross_frac = cross_v / supply
let cross_margin = cross_frac - bound
let delay_rise_ns = (cross_rise - clk_rise) * 1e9
let delay_fall_ns = (cross_fall - clk_fall) * 1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let clock_skew_ps = max(abs(lclk_up - lclkb_down), abs(lclk_down - lclkb_up)) * 1e12
let latch_ua = i_latch * 1e6
let clock_ua = i_clock * 1e6
let buffer_ua = i_buffer * 1e6

* every latch must hold its captured word near the rails from 1.5 ns after its
* falling edge to the next falling edge
compose expect values 1 0 1 1 0 0 1
let diff_a = v(dp_a) - v(dn_a)
let diff_b = v(dp_b) - v(dn_b)
let diff_c = v(dp_c) - v(dn_c)
let hold_frac = 1
let j = 0
while j lt 7
  let start = 8.5e-9 + 10e-9 * (j + 1)
  let stop = 17.1e-9 + 10e-9 * (j + 1)
  let window = (time ge start) * (time le stop)
  let outside = 10 * (1 - window)
  let want = 2 * expect[j] - 1
  let hold_frac = min(hold_frac, vecmin(want * diff_a * window + outside) / supply)
  let hold_frac = min(hold_frac, vecmin(want * diff_b * window + outside) / supply)
  let hold_frac = min(hold_frac, vecmin(want * diff_c * window + outside) / supply)
  let j = j + 1
end
let setup_ok = hold_frac gt 0.9

print cross_v cross_frac bound cross_margin com_v vth_sw delay_ns delay_rise_ns delay_fall_ns clock_skew_ps
print latch_ua clock_ua buffer_ua hold_frac setup_ok
quit 0
.endc

.end
