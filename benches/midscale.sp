Tubsteer midscale transitions, whole DAC at 100 MS/s
.include cells/tubsteer_core.spice
.include benches/harness.spice
.include benches/stimulus/midscale.sp
xdut avdd dvdd 0 iref clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 outp outn tubsteer_core

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.vbn)
print vbn_op

* com and the switch threshold of every cell, code 0: the n switch conducts
let com_t0 = v(xdut.xswitch_t0.com)
let vth_t0 = @m.xdut.xswitch_t0.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t1 = v(xdut.xswitch_t1.com)
let vth_t1 = @m.xdut.xswitch_t1.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t2 = v(xdut.xswitch_t2.com)
let vth_t2 = @m.xdut.xswitch_t2.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t3 = v(xdut.xswitch_t3.com)
let vth_t3 = @m.xdut.xswitch_t3.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t4 = v(xdut.xswitch_t4.com)
let vth_t4 = @m.xdut.xswitch_t4.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t5 = v(xdut.xswitch_t5.com)
let vth_t5 = @m.xdut.xswitch_t5.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t6 = v(xdut.xswitch_t6.com)
let vth_t6 = @m.xdut.xswitch_t6.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t7 = v(xdut.xswitch_t7.com)
let vth_t7 = @m.xdut.xswitch_t7.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t8 = v(xdut.xswitch_t8.com)
let vth_t8 = @m.xdut.xswitch_t8.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t9 = v(xdut.xswitch_t9.com)
let vth_t9 = @m.xdut.xswitch_t9.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t10 = v(xdut.xswitch_t10.com)
let vth_t10 = @m.xdut.xswitch_t10.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t11 = v(xdut.xswitch_t11.com)
let vth_t11 = @m.xdut.xswitch_t11.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t12 = v(xdut.xswitch_t12.com)
let vth_t12 = @m.xdut.xswitch_t12.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t13 = v(xdut.xswitch_t13.com)
let vth_t13 = @m.xdut.xswitch_t13.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t14 = v(xdut.xswitch_t14.com)
let vth_t14 = @m.xdut.xswitch_t14.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b0 = v(xdut.xswitch_b0.com)
let vth_b0 = @m.xdut.xswitch_b0.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b1 = v(xdut.xswitch_b1.com)
let vth_b1 = @m.xdut.xswitch_b1.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b2 = v(xdut.xswitch_b2.com)
let vth_b2 = @m.xdut.xswitch_b2.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b3 = v(xdut.xswitch_b3.com)
let vth_b3 = @m.xdut.xswitch_b3.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b4 = v(xdut.xswitch_b4.com)
let vth_b4 = @m.xdut.xswitch_b4.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b5 = v(xdut.xswitch_b5.com)
let vth_b5 = @m.xdut.xswitch_b5.xswn.msky130_fd_pr__nfet_01v8[vth]
set wr_singlescale
set wr_vecnames
wrdata midscale_op.txt com_t0 vth_t0 com_t1 vth_t1 com_t2 vth_t2 com_t3 vth_t3 com_t4 vth_t4 com_t5 vth_t5 com_t6 vth_t6 com_t7 vth_t7 com_t8 vth_t8 com_t9 vth_t9 com_t10 vth_t10 com_t11 vth_t11 com_t12 vth_t12 com_t13 vth_t13 com_t14 vth_t14 com_b0 vth_b0 com_b1 vth_b1 com_b2 vth_b2 com_b3 vth_b3 com_b4 vth_b4 com_b5 vth_b5

* gates, crr inverter outputs and the outp cascode's channel current of every cell
save outp outn xdut.vbc xdut.vbl
save xdut.dp_t0 xdut.dn_t0 xdut.xswitch_t0.rp xdut.xswitch_t0.rn @m.xdut.xswitch_t0.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t1 xdut.dn_t1 xdut.xswitch_t1.rp xdut.xswitch_t1.rn @m.xdut.xswitch_t1.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t2 xdut.dn_t2 xdut.xswitch_t2.rp xdut.xswitch_t2.rn @m.xdut.xswitch_t2.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t3 xdut.dn_t3 xdut.xswitch_t3.rp xdut.xswitch_t3.rn @m.xdut.xswitch_t3.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t4 xdut.dn_t4 xdut.xswitch_t4.rp xdut.xswitch_t4.rn @m.xdut.xswitch_t4.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t5 xdut.dn_t5 xdut.xswitch_t5.rp xdut.xswitch_t5.rn @m.xdut.xswitch_t5.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t6 xdut.dn_t6 xdut.xswitch_t6.rp xdut.xswitch_t6.rn @m.xdut.xswitch_t6.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t7 xdut.dn_t7 xdut.xswitch_t7.rp xdut.xswitch_t7.rn @m.xdut.xswitch_t7.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t8 xdut.dn_t8 xdut.xswitch_t8.rp xdut.xswitch_t8.rn @m.xdut.xswitch_t8.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t9 xdut.dn_t9 xdut.xswitch_t9.rp xdut.xswitch_t9.rn @m.xdut.xswitch_t9.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t10 xdut.dn_t10 xdut.xswitch_t10.rp xdut.xswitch_t10.rn @m.xdut.xswitch_t10.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t11 xdut.dn_t11 xdut.xswitch_t11.rp xdut.xswitch_t11.rn @m.xdut.xswitch_t11.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t12 xdut.dn_t12 xdut.xswitch_t12.rp xdut.xswitch_t12.rn @m.xdut.xswitch_t12.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t13 xdut.dn_t13 xdut.xswitch_t13.rp xdut.xswitch_t13.rn @m.xdut.xswitch_t13.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_t14 xdut.dn_t14 xdut.xswitch_t14.rp xdut.xswitch_t14.rn @m.xdut.xswitch_t14.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_b0 xdut.dn_b0 xdut.xswitch_b0.rp xdut.xswitch_b0.rn @m.xdut.xswitch_b0.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_b1 xdut.dn_b1 xdut.xswitch_b1.rp xdut.xswitch_b1.rn @m.xdut.xswitch_b1.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_b2 xdut.dn_b2 xdut.xswitch_b2.rp xdut.xswitch_b2.rn @m.xdut.xswitch_b2.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_b3 xdut.dn_b3 xdut.xswitch_b3.rp xdut.xswitch_b3.rn @m.xdut.xswitch_b3.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_b4 xdut.dn_b4 xdut.xswitch_b4.rp xdut.xswitch_b4.rn @m.xdut.xswitch_b4.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.dp_b5 xdut.dn_b5 xdut.xswitch_b5.rp xdut.xswitch_b5.rn @m.xdut.xswitch_b5.xcasp.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 120n
let vdiff = v(outn) - v(outp)
let vcommon = (v(outn) + v(outp)) / 2
let vbc = v(xdut.vbc)
let vbl = v(xdut.vbl)
wrdata midscale.txt vdiff vcommon vbc vbl
let dp_t0 = v(xdut.dp_t0)
let dn_t0 = v(xdut.dn_t0)
let rp_t0 = v(xdut.xswitch_t0.rp)
let rn_t0 = v(xdut.xswitch_t0.rn)
let ip_t0 = @m.xdut.xswitch_t0.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t1 = v(xdut.dp_t1)
let dn_t1 = v(xdut.dn_t1)
let rp_t1 = v(xdut.xswitch_t1.rp)
let rn_t1 = v(xdut.xswitch_t1.rn)
let ip_t1 = @m.xdut.xswitch_t1.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t2 = v(xdut.dp_t2)
let dn_t2 = v(xdut.dn_t2)
let rp_t2 = v(xdut.xswitch_t2.rp)
let rn_t2 = v(xdut.xswitch_t2.rn)
let ip_t2 = @m.xdut.xswitch_t2.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t3 = v(xdut.dp_t3)
let dn_t3 = v(xdut.dn_t3)
let rp_t3 = v(xdut.xswitch_t3.rp)
let rn_t3 = v(xdut.xswitch_t3.rn)
let ip_t3 = @m.xdut.xswitch_t3.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t4 = v(xdut.dp_t4)
let dn_t4 = v(xdut.dn_t4)
let rp_t4 = v(xdut.xswitch_t4.rp)
let rn_t4 = v(xdut.xswitch_t4.rn)
let ip_t4 = @m.xdut.xswitch_t4.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t5 = v(xdut.dp_t5)
let dn_t5 = v(xdut.dn_t5)
let rp_t5 = v(xdut.xswitch_t5.rp)
let rn_t5 = v(xdut.xswitch_t5.rn)
let ip_t5 = @m.xdut.xswitch_t5.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t6 = v(xdut.dp_t6)
let dn_t6 = v(xdut.dn_t6)
let rp_t6 = v(xdut.xswitch_t6.rp)
let rn_t6 = v(xdut.xswitch_t6.rn)
let ip_t6 = @m.xdut.xswitch_t6.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t7 = v(xdut.dp_t7)
let dn_t7 = v(xdut.dn_t7)
let rp_t7 = v(xdut.xswitch_t7.rp)
let rn_t7 = v(xdut.xswitch_t7.rn)
let ip_t7 = @m.xdut.xswitch_t7.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t8 = v(xdut.dp_t8)
let dn_t8 = v(xdut.dn_t8)
let rp_t8 = v(xdut.xswitch_t8.rp)
let rn_t8 = v(xdut.xswitch_t8.rn)
let ip_t8 = @m.xdut.xswitch_t8.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t9 = v(xdut.dp_t9)
let dn_t9 = v(xdut.dn_t9)
let rp_t9 = v(xdut.xswitch_t9.rp)
let rn_t9 = v(xdut.xswitch_t9.rn)
let ip_t9 = @m.xdut.xswitch_t9.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t10 = v(xdut.dp_t10)
let dn_t10 = v(xdut.dn_t10)
let rp_t10 = v(xdut.xswitch_t10.rp)
let rn_t10 = v(xdut.xswitch_t10.rn)
let ip_t10 = @m.xdut.xswitch_t10.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t11 = v(xdut.dp_t11)
let dn_t11 = v(xdut.dn_t11)
let rp_t11 = v(xdut.xswitch_t11.rp)
let rn_t11 = v(xdut.xswitch_t11.rn)
let ip_t11 = @m.xdut.xswitch_t11.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t12 = v(xdut.dp_t12)
let dn_t12 = v(xdut.dn_t12)
let rp_t12 = v(xdut.xswitch_t12.rp)
let rn_t12 = v(xdut.xswitch_t12.rn)
let ip_t12 = @m.xdut.xswitch_t12.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t13 = v(xdut.dp_t13)
let dn_t13 = v(xdut.dn_t13)
let rp_t13 = v(xdut.xswitch_t13.rp)
let rn_t13 = v(xdut.xswitch_t13.rn)
let ip_t13 = @m.xdut.xswitch_t13.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t14 = v(xdut.dp_t14)
let dn_t14 = v(xdut.dn_t14)
let rp_t14 = v(xdut.xswitch_t14.rp)
let rn_t14 = v(xdut.xswitch_t14.rn)
let ip_t14 = @m.xdut.xswitch_t14.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b0 = v(xdut.dp_b0)
let dn_b0 = v(xdut.dn_b0)
let rp_b0 = v(xdut.xswitch_b0.rp)
let rn_b0 = v(xdut.xswitch_b0.rn)
let ip_b0 = @m.xdut.xswitch_b0.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b1 = v(xdut.dp_b1)
let dn_b1 = v(xdut.dn_b1)
let rp_b1 = v(xdut.xswitch_b1.rp)
let rn_b1 = v(xdut.xswitch_b1.rn)
let ip_b1 = @m.xdut.xswitch_b1.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b2 = v(xdut.dp_b2)
let dn_b2 = v(xdut.dn_b2)
let rp_b2 = v(xdut.xswitch_b2.rp)
let rn_b2 = v(xdut.xswitch_b2.rn)
let ip_b2 = @m.xdut.xswitch_b2.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b3 = v(xdut.dp_b3)
let dn_b3 = v(xdut.dn_b3)
let rp_b3 = v(xdut.xswitch_b3.rp)
let rn_b3 = v(xdut.xswitch_b3.rn)
let ip_b3 = @m.xdut.xswitch_b3.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b4 = v(xdut.dp_b4)
let dn_b4 = v(xdut.dn_b4)
let rp_b4 = v(xdut.xswitch_b4.rp)
let rn_b4 = v(xdut.xswitch_b4.rn)
let ip_b4 = @m.xdut.xswitch_b4.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b5 = v(xdut.dp_b5)
let dn_b5 = v(xdut.dn_b5)
let rp_b5 = v(xdut.xswitch_b5.rp)
let rn_b5 = v(xdut.xswitch_b5.rn)
let ip_b5 = @m.xdut.xswitch_b5.xcasp.msky130_fd_pr__nfet_01v8[id]
wrdata midscale_cells.txt dp_t0 dn_t0 rp_t0 rn_t0 ip_t0 dp_t1 dn_t1 rp_t1 rn_t1 ip_t1 dp_t2 dn_t2 rp_t2 rn_t2 ip_t2 dp_t3 dn_t3 rp_t3 rn_t3 ip_t3 dp_t4 dn_t4 rp_t4 rn_t4 ip_t4 dp_t5 dn_t5 rp_t5 rn_t5 ip_t5 dp_t6 dn_t6 rp_t6 rn_t6 ip_t6 dp_t7 dn_t7 rp_t7 rn_t7 ip_t7 dp_t8 dn_t8 rp_t8 rn_t8 ip_t8 dp_t9 dn_t9 rp_t9 rn_t9 ip_t9 dp_t10 dn_t10 rp_t10 rn_t10 ip_t10 dp_t11 dn_t11 rp_t11 rn_t11 ip_t11 dp_t12 dn_t12 rp_t12 rn_t12 ip_t12 dp_t13 dn_t13 rp_t13 rn_t13 ip_t13 dp_t14 dn_t14 rp_t14 rn_t14 ip_t14 dp_b0 dn_b0 rp_b0 rn_b0 ip_b0 dp_b1 dn_b1 rp_b1 rn_b1 ip_b1 dp_b2 dn_b2 rp_b2 rn_b2 ip_b2 dp_b3 dn_b3 rp_b3 rn_b3 ip_b3 dp_b4 dn_b4 rp_b4 rn_b4 ip_b4 dp_b5 dn_b5 rp_b5 rn_b5 ip_b5
.endc
.end
