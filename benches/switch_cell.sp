tubsteer switch cells of every weight, crr lift and off-side current

.param ilsb=1.2219u
.param t1=2n
.param t2=14n
.param trise=150p
.param tfall=300p
.param tlag=100p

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

* supplies and bias on a 32-unit replica
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}
iref ref_top iref {32*ilsb}
xbias avdd 0 iref vbn vbl vbc rep tubsteer_bias
rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20
xreplica rep vbn 0 bench_units32

* the midscale transition: the unary cell turns on while every binary cell
* turns off at t1, and back at t2; the rising gate leads so each pair crosses high
vfall fall_source 0 pwl(0 {vdd} {t1+tlag} {vdd} {t1+tlag+tfall} 0 {t2} 0 {t2+trise} {vdd})
vrise rise_source 0 pwl(0 0 {t1} 0 {t1+trise} {vdd} {t2+tlag} {vdd} {t2+tlag+tfall} 0)

* switching cells, each on its own bit line and gate resistors
xline64 line64 vbn 0 bench_units64
xline32 line32 vbn 0 bench_units32
xline16 line16 vbn 0 bench_units16
xline8 line8 vbn 0 bench_units8
xline4 line4 vbn 0 bench_units4
xline2 line2 vbn 0 bench_units2
xline1 line1 vbn 0 bench_units1
cwire64 line64 0 600f $ estimated unary bit line
cwire32 line32 0 300f $ estimated binary bit line
cwire16 line16 0 300f
cwire8 line8 0 300f
cwire4 line4 0 300f
cwire2 line2 0 300f
cwire1 line1 0 300f
rdp64 rise_source dp64 1k
rdn64 fall_source dn64 1k
xcell64 dvdd 0 line64 dp64 dn64 vbl vbc outp outn tubsteer_switch weight=64
rdp32 fall_source dp32 1k
rdn32 rise_source dn32 1k
xcell32 dvdd 0 line32 dp32 dn32 vbl vbc outp outn tubsteer_switch weight=32
rdp16 fall_source dp16 1k
rdn16 rise_source dn16 1k
xcell16 dvdd 0 line16 dp16 dn16 vbl vbc outp outn tubsteer_switch weight=16
rdp8 fall_source dp8 1k
rdn8 rise_source dn8 1k
xcell8 dvdd 0 line8 dp8 dn8 vbl vbc outp outn tubsteer_switch weight=8
rdp4 fall_source dp4 1k
rdn4 rise_source dn4 1k
xcell4 dvdd 0 line4 dp4 dn4 vbl vbc outp outn tubsteer_switch weight=4
rdp2 fall_source dp2 1k
rdn2 rise_source dn2 1k
xcell2 dvdd 0 line2 dp2 dn2 vbl vbc outp outn tubsteer_switch weight=2
rdp1 fall_source dp1 1k
rdn1 rise_source dn1 1k
xcell1 dvdd 0 line1 dp1 dn1 vbl vbc outp outn tubsteer_switch weight=1

* the fourteen unary cells that hold still, seven on each side, fed by ideal
* sources in place of their units; they load vbl, vbc and the outputs
vhigh high 0 {vdd}
iidle1 idle1 0 {64*ilsb}
iidle2 idle2 0 {64*ilsb}
iidle3 idle3 0 {64*ilsb}
iidle4 idle4 0 {64*ilsb}
iidle5 idle5 0 {64*ilsb}
iidle6 idle6 0 {64*ilsb}
iidle7 idle7 0 {64*ilsb}
iidle8 idle8 0 {64*ilsb}
iidle9 idle9 0 {64*ilsb}
iidle10 idle10 0 {64*ilsb}
iidle11 idle11 0 {64*ilsb}
iidle12 idle12 0 {64*ilsb}
iidle13 idle13 0 {64*ilsb}
iidle14 idle14 0 {64*ilsb}
xidle1 dvdd 0 idle1 high 0 vbl vbc outp outn tubsteer_switch weight=64
xidle2 dvdd 0 idle2 high 0 vbl vbc outp outn tubsteer_switch weight=64
xidle3 dvdd 0 idle3 high 0 vbl vbc outp outn tubsteer_switch weight=64
xidle4 dvdd 0 idle4 high 0 vbl vbc outp outn tubsteer_switch weight=64
xidle5 dvdd 0 idle5 high 0 vbl vbc outp outn tubsteer_switch weight=64
xidle6 dvdd 0 idle6 high 0 vbl vbc outp outn tubsteer_switch weight=64
xidle7 dvdd 0 idle7 high 0 vbl vbc outp outn tubsteer_switch weight=64
xidle8 dvdd 0 idle8 0 high vbl vbc outp outn tubsteer_switch weight=64
xidle9 dvdd 0 idle9 0 high vbl vbc outp outn tubsteer_switch weight=64
xidle10 dvdd 0 idle10 0 high vbl vbc outp outn tubsteer_switch weight=64
xidle11 dvdd 0 idle11 0 high vbl vbc outp outn tubsteer_switch weight=64
xidle12 dvdd 0 idle12 0 high vbl vbc outp outn tubsteer_switch weight=64
xidle13 dvdd 0 idle13 0 high vbl vbc outp outn tubsteer_switch weight=64
xidle14 dvdd 0 idle14 0 high vbl vbc outp outn tubsteer_switch weight=64

* loads
xrp avdd outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrn avdd outn sky130_fd_pr__res_generic_po w=4 l=8.18
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save v(avdd) v(vbc) v(vbl) v(xcell64.xn)
foreach w 64 32 16 8 4 2 1
  save v(line$w) v(xcell{$w}.com) v(xcell{$w}.xp) v(xcell{$w}.rp) @m.xcell{$w}.xswp.msky130_fd_pr__nfet_01v8[id] @m.xcell{$w}.xcasp.msky130_fd_pr__nfet_01v8[id]
end

op
if $sim_status ne 0
  echo operating point failed
  quit 1
end

* node levels with every cell at rest
foreach w 64 32 16 8 4 2 1
  let x_on_v_w$w = v(xcell{$w}.xp)
  let com_v_w$w = v(xcell{$w}.com)
  let line_v_w$w = v(line$w)
end
let x_on_v_w64 = v(xcell64.xn)
foreach w 64 32 16 8 4 2 1
  let value = x_on_v_w$w
  echo x_on_v_w$w = "$&value"
end
let vbc_v = v(vbc)
let vbl_v = v(vbl)
echo vbc_v = "$&vbc_v"
echo vbl_v = "$&vbl_v"

tran 0.2n 24n
if $sim_status ne 0
  echo transient failed
  quit 1
end
let supply = v(avdd)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9
let t1 = 2e-9
let t2 = 14e-9

* each cell's p side turns off at t1, the unary cell's at t2
let ioff_total = 0
let lift_lag_ps = 1e6
let replace_lead_ps = 1e6
foreach w 64 32 16 8 4 2 1
  let weight = $w
  let units = 1
  let from_off = t1 - 0.2e-9
  let from_on = t2 - 0.2e-9
  if $w = 64
    let units = 15
    let from_off = t2 - 0.2e-9
    let from_on = t1 - 0.2e-9
  end
  let isw_half = weight*1.2219e-6/2

  * switch turn-off and turn-on, half the cell current
  meas tran tsw_off_w$w when @m.xcell{$w}.xswp.msky130_fd_pr__nfet_01v8[id]=$&isw_half fall=1 td=$&from_off
  meas tran tsw_on_w$w when @m.xcell{$w}.xswp.msky130_fd_pr__nfet_01v8[id]=$&isw_half rise=1 td=$&from_on

  * crr edges at their 50 % points
  meas tran tlift_w$w when v(xcell{$w}.rp)=$&half rise=1 td=$&from_off
  meas tran treplace_w$w when v(xcell{$w}.rp)=$&half fall=1 td=$&from_on
  let lag = (tlift_w$w - tsw_off_w$w)*1e12
  let lead = (tsw_on_w$w - treplace_w$w)*1e12
  let lift_lag_ps = lift_lag_ps*(lift_lag_ps lt lag) + lag*(lag le lift_lag_ps)
  let replace_lead_ps = replace_lead_ps*(replace_lead_ps lt lead) + lead*(lead le replace_lead_ps)
  echo lift_lag_ps_w$w = "$&lag"
  echo replace_lead_ps_w$w = "$&lead"

  * lift of x over the 10 % to 90 % edge of the inverter output
  meas tran tlow_w$w when v(xcell{$w}.rp)=$&low rise=1 td=$&from_off
  meas tran thigh_w$w when v(xcell{$w}.rp)=$&high rise=1 td=$&from_off
  meas tran xlow_w$w find v(xcell{$w}.xp) at=tlow_w$w
  meas tran xhigh_w$w find v(xcell{$w}.xp) at=thigh_w$w
  let lift_frac_w$w = (xhigh_w$w - xlow_w$w)/(high - low)
  let value = lift_frac_w$w
  echo lift_frac_w$w = "$&value"

  * off side 8 ns after turn-off
  let tread = tsw_off_w$w + 8e-9
  meas tran ioff_w$w find @m.xcell{$w}.xcasp.msky130_fd_pr__nfet_01v8[id] at=$&tread
  meas tran xoff_w$w find v(xcell{$w}.xp) at=$&tread
  let ioff_total = ioff_total + units*ioff_w$w
  meas tran xon_w$w find v(xcell{$w}.xp) at=$&from_off
  let xlift_v = xoff_w$w - xon_w$w
  echo xlift_v_w$w = "$&xlift_v"
end

* largest deviation of a cell's lift fraction from the unary cell's
let lift_spread = 0
foreach w 32 16 8 4 2 1
  let deviation = abs(lift_frac_w$w/lift_frac_w64 - 1)
  let lift_spread = lift_spread*(lift_spread ge deviation) + deviation*(deviation gt lift_spread)
end
echo lift_spread = "$&lift_spread"

* vbc and vbl on both midscale transitions
let vbc_dip_mv = 0
let vbl_dip_mv = 0
foreach edge t1 t2
  let before = $edge - 0.1e-9
  let after = $edge + 4e-9
  meas tran vbc_before_$edge find v(vbc) at=$&before
  meas tran vbc_low_$edge min v(vbc) from=$&before to=$&after
  meas tran vbc_high_$edge max v(vbc) from=$&before to=$&after
  meas tran vbl_before_$edge find v(vbl) at=$&before
  meas tran vbl_low_$edge min v(vbl) from=$&before to=$&after
  meas tran vbl_high_$edge max v(vbl) from=$&before to=$&after
  let dip = 1e3*max(vbc_before_$edge - vbc_low_$edge, vbc_high_$edge - vbc_before_$edge)
  let vbc_dip_mv = max(vbc_dip_mv, dip)
  let dip = 1e3*max(vbl_before_$edge - vbl_low_$edge, vbl_high_$edge - vbl_before_$edge)
  let vbl_dip_mv = max(vbl_dip_mv, dip)
end
echo vbc_dip_mv = "$&vbc_dip_mv"
echo vbl_dip_mv = "$&vbl_dip_mv"

let ioff_lsb = ioff_total/1.2219e-6
echo ioff_lsb = "$&ioff_lsb"
echo lift_lag_ps = "$&lift_lag_ps"
echo replace_lead_ps = "$&replace_lead_ps"
.endc

.end
