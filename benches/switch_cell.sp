tubsteer switch cell, crr lift and off-side leakage

.param ilsb=1.2219u
.param toff=2n
.param ton=14n
.param trise=150p
.param tfall=300p
.param tlag=100p

.include cells/tubsteer_switch.spice
.include cells/tubsteer_bias.spice

* supplies, and the bias block on a 32-unit replica stand-in
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}
iref ref_top iref {32*ilsb}
xbias avdd 0 iref vbn vbl vbc rep tubsteer_bias
rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20
xreplica rep vbn 0 0 sky130_fd_pr__nfet_01v8 w=70.4 l=18 nf=1 ad=20.42 as=20.42 pd=141.38 ps=141.38 $ 32 array units

* array stand-in, split in two so each instance stays inside the 1 mm bin
xcsa com vbn 0 0 sky130_fd_pr__nfet_01v8 w=563.2 l=18 nf=1 ad=163.33 as=163.33 pd=1126.98 ps=1126.98 $ 256 array units
xcsb com vbn 0 0 sky130_fd_pr__nfet_01v8 w=563.2 l=18 nf=1 ad=163.33 as=163.33 pd=1126.98 ps=1126.98 $ 256 array units
xcs1 com1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ one array unit

* switch gates, the rising one leads so the pair crosses high
vdp dps 0 pwl(0 {vdd} {toff+tlag} {vdd} {toff+tlag+tfall} 0 {ton} 0 {ton+trise} {vdd})
vdn dns 0 pwl(0 0 {toff} 0 {toff+trise} {vdd} {ton+tlag} {vdd} {ton+tlag+tfall} 0)
rdp dps dp 1k
rdn dns dn 1k
rdp1 dps dp1 1k
rdn1 dns dn1 1k

* cells
xcell dvdd 0 com dp dn vbl vbc cp cn tubsteer_switch weight=512
xcell1 dvdd 0 com1 dp1 dn1 vbl vbc cp1 cn1 tubsteer_switch weight=1

* loads
vip outp cp 0
vin outn cn 0
xrp avdd outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrn avdd outn sky130_fd_pr__res_generic_po w=4 l=8.18
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrp1 avdd cp1 sky130_fd_pr__res_generic_po w=4 l=8.18
xrn1 avdd cn1 sky130_fd_pr__res_generic_po w=4 l=8.18
xclp1 cp1 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcln1 cn1 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save v(avdd) v(vbc) i(vip) v(dps) v(dp) v(dn) v(dp1) v(com) v(xcell.com) v(xcell.xp) v(xcell1.xp) v(xcell.rp)
save @m.xcell.xswp.msky130_fd_pr__nfet_01v8[id]
save @m.xcell.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xcell.xcasp.msky130_fd_pr__nfet_01v8[vth]
save @m.xcell.xcasp.msky130_fd_pr__nfet_01v8[gm] @m.xcell1.xcasp.msky130_fd_pr__nfet_01v8[id]

op
if $sim_status ne 0
  echo operating point failed
  quit 1
end
let x_on_v = v(xcell.xp)
let com_on_v = v(xcell.com)
let line_on_v = v(com)
let ion_ua = i(vip)*1e6
echo x_on_v = "$&x_on_v"
echo com_on_v = "$&com_on_v"
echo line_on_v = "$&line_on_v"
echo ion_ua = "$&ion_ua"

tran 0.2n 24n
if $sim_status ne 0
  echo transient failed
  quit 1
end
let vdd = v(avdd)[0]
let half = vdd/2

* gate crossing and turn-off
meas tran tdp when v(dp)=$&half fall=1
meas tran tdp1 when v(dp1)=$&half fall=1
meas tran tcross when v(dp)=v(dn) cross=1
meas tran vcross find v(dp) at=$&tcross
let tbefore = tdp - 0.3e-9
let tmeas = tdp + 8e-9
let tmeas1 = tdp1 + 8e-9

* off side 8 ns after turn-off
meas tran xon find v(xcell.xp) at=$&tbefore
meas tran xon1 find v(xcell1.xp) at=$&tbefore
meas tran ioff find @m.xcell.xcasp.msky130_fd_pr__nfet_01v8[id] at=$&tmeas
meas tran ioff1 find @m.xcell1.xcasp.msky130_fd_pr__nfet_01v8[id] at=$&tmeas1
meas tran xoff find v(xcell.xp) at=$&tmeas
meas tran xoff1 find v(xcell1.xp) at=$&tmeas1

* margin past threshold, with n vt taken as id/gm of the off cascode
meas tran vthoff find @m.xcell.xcasp.msky130_fd_pr__nfet_01v8[vth] at=$&tmeas
meas tran gmoff find @m.xcell.xcasp.msky130_fd_pr__nfet_01v8[gm] at=$&tmeas
let vbcv = v(vbc)[0]
let xpast_nvt = (xoff - vbcv + vthoff)*gmoff/ioff

* turn-on settling, scaled to the whole array
let icas = @m.xcell.xcasp.msky130_fd_pr__nfet_01v8[id]
let ifinal = icas[length(icas)-1]
let ierr = abs(icas - ifinal)*1023/512/1.2219e-6
meas tran tpon when v(dp)=$&half rise=1
meas tran tsettle when ierr=1 cross=last

* crr edges against the switch: the lift must follow the turn-off and the
* replacement must not trail the turn-on, each taken at its 50 % point
let isw = @m.xcell.xswp.msky130_fd_pr__nfet_01v8[id]
let isw_half = isw[0]/2
meas tran tsw_off when @m.xcell.xswp.msky130_fd_pr__nfet_01v8[id]=$&isw_half fall=1
meas tran tsw_on when @m.xcell.xswp.msky130_fd_pr__nfet_01v8[id]=$&isw_half rise=1
meas tran tlift when v(xcell.rp)=$&half rise=1
meas tran treplace when v(xcell.rp)=$&half fall=1
let lift_lag_ps = (tlift - tsw_off)*1e12
let replace_lead_ps = (tsw_on - treplace)*1e12

* gate charge over the falling edge
let qfrom = tdp - 0.5e-9
let qto = tdp + 2.5e-9
let idp = (v(dp) - v(dps))/1k
let idp1 = (v(dp1) - v(dps))/1k
meas tran qdp integ idp from=$&qfrom to=$&qto
meas tran qdp1 integ idp1 from=$&qfrom to=$&qto

let ioff_lsb = ioff*1023/512/1.2219e-6
let ioff1_lsb = ioff1*1023/1.2219e-6
let xlift_v = xoff - xon
let xlift1_v = xoff1 - xon1
let ton_settle_ns = (tsettle - tpon)*1e9
let cross_frac = vcross/vdd
let dp_skew_ps = (tdp1 - tdp)*1e12
let gate_load_ff = qdp/vdd*1e15
let gate_load1_ff = qdp1/vdd*1e15
echo ioff_lsb = "$&ioff_lsb"
echo xlift_v = "$&xlift_v"
echo xpast_nvt = "$&xpast_nvt"
echo ton_settle_ns = "$&ton_settle_ns"
echo ioff1_lsb = "$&ioff1_lsb"
echo xlift1_v = "$&xlift1_v"
echo cross_frac = "$&cross_frac"
echo dp_skew_ps = "$&dp_skew_ps"
echo gate_load_ff = "$&gate_load_ff"
echo gate_load1_ff = "$&gate_load1_ff"
echo lift_lag_ps = "$&lift_lag_ps"
echo replace_lead_ps = "$&replace_lead_ps"
.endc

.end
