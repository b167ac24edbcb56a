Tubsteer midscale transitions, whole DAC at 100 MS/s
.include cells/tubsteer_core.spice
.include cells/tubsteer.spice
.include benches/harness.spice
.include benches/host_inputs.spice
.include benches/stimulus/midscale.sp
* trim code 0: trim4 to trim0 on vss
xdut avdd dvdd 0 iref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 0 0 0 0 outp outn tubsteer

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.xcore.vbn)
print vbn_op

* com and the switch threshold of every cell, code 0: the n switch conducts
let com_t0 = v(xdut.xcore.xswitch_t0.com)
let vth_t0 = @m.xdut.xcore.xswitch_t0.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t1 = v(xdut.xcore.xswitch_t1.com)
let vth_t1 = @m.xdut.xcore.xswitch_t1.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t2 = v(xdut.xcore.xswitch_t2.com)
let vth_t2 = @m.xdut.xcore.xswitch_t2.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t3 = v(xdut.xcore.xswitch_t3.com)
let vth_t3 = @m.xdut.xcore.xswitch_t3.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t4 = v(xdut.xcore.xswitch_t4.com)
let vth_t4 = @m.xdut.xcore.xswitch_t4.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t5 = v(xdut.xcore.xswitch_t5.com)
let vth_t5 = @m.xdut.xcore.xswitch_t5.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t6 = v(xdut.xcore.xswitch_t6.com)
let vth_t6 = @m.xdut.xcore.xswitch_t6.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t7 = v(xdut.xcore.xswitch_t7.com)
let vth_t7 = @m.xdut.xcore.xswitch_t7.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t8 = v(xdut.xcore.xswitch_t8.com)
let vth_t8 = @m.xdut.xcore.xswitch_t8.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t9 = v(xdut.xcore.xswitch_t9.com)
let vth_t9 = @m.xdut.xcore.xswitch_t9.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t10 = v(xdut.xcore.xswitch_t10.com)
let vth_t10 = @m.xdut.xcore.xswitch_t10.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t11 = v(xdut.xcore.xswitch_t11.com)
let vth_t11 = @m.xdut.xcore.xswitch_t11.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t12 = v(xdut.xcore.xswitch_t12.com)
let vth_t12 = @m.xdut.xcore.xswitch_t12.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t13 = v(xdut.xcore.xswitch_t13.com)
let vth_t13 = @m.xdut.xcore.xswitch_t13.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_t14 = v(xdut.xcore.xswitch_t14.com)
let vth_t14 = @m.xdut.xcore.xswitch_t14.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b0 = v(xdut.xcore.xswitch_b0.com)
let vth_b0 = @m.xdut.xcore.xswitch_b0.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b1 = v(xdut.xcore.xswitch_b1.com)
let vth_b1 = @m.xdut.xcore.xswitch_b1.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b2 = v(xdut.xcore.xswitch_b2.com)
let vth_b2 = @m.xdut.xcore.xswitch_b2.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b3 = v(xdut.xcore.xswitch_b3.com)
let vth_b3 = @m.xdut.xcore.xswitch_b3.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b4 = v(xdut.xcore.xswitch_b4.com)
let vth_b4 = @m.xdut.xcore.xswitch_b4.xswn.msky130_fd_pr__nfet_01v8[vth]
let com_b5 = v(xdut.xcore.xswitch_b5.com)
let vth_b5 = @m.xdut.xcore.xswitch_b5.xswn.msky130_fd_pr__nfet_01v8[vth]
set wr_singlescale
set wr_vecnames
wrdata midscale_op.txt com_t0 vth_t0 com_t1 vth_t1 com_t2 vth_t2 com_t3 vth_t3 com_t4 vth_t4 com_t5 vth_t5 com_t6 vth_t6 com_t7 vth_t7 com_t8 vth_t8 com_t9 vth_t9 com_t10 vth_t10 com_t11 vth_t11 com_t12 vth_t12 com_t13 vth_t13 com_t14 vth_t14 com_b0 vth_b0 com_b1 vth_b1 com_b2 vth_b2 com_b3 vth_b3 com_b4 vth_b4 com_b5 vth_b5

* gates, crr inverter outputs and the outp cascode's channel current of every cell
save outp outn xdut.xcore.vbc xdut.xcore.vbl
save xdut.xcore.dp_t0 xdut.xcore.dn_t0 xdut.xcore.xswitch_t0.rp xdut.xcore.xswitch_t0.rn @m.xdut.xcore.xswitch_t0.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t1 xdut.xcore.dn_t1 xdut.xcore.xswitch_t1.rp xdut.xcore.xswitch_t1.rn @m.xdut.xcore.xswitch_t1.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t2 xdut.xcore.dn_t2 xdut.xcore.xswitch_t2.rp xdut.xcore.xswitch_t2.rn @m.xdut.xcore.xswitch_t2.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t3 xdut.xcore.dn_t3 xdut.xcore.xswitch_t3.rp xdut.xcore.xswitch_t3.rn @m.xdut.xcore.xswitch_t3.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t4 xdut.xcore.dn_t4 xdut.xcore.xswitch_t4.rp xdut.xcore.xswitch_t4.rn @m.xdut.xcore.xswitch_t4.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t5 xdut.xcore.dn_t5 xdut.xcore.xswitch_t5.rp xdut.xcore.xswitch_t5.rn @m.xdut.xcore.xswitch_t5.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t6 xdut.xcore.dn_t6 xdut.xcore.xswitch_t6.rp xdut.xcore.xswitch_t6.rn @m.xdut.xcore.xswitch_t6.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t7 xdut.xcore.dn_t7 xdut.xcore.xswitch_t7.rp xdut.xcore.xswitch_t7.rn @m.xdut.xcore.xswitch_t7.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t8 xdut.xcore.dn_t8 xdut.xcore.xswitch_t8.rp xdut.xcore.xswitch_t8.rn @m.xdut.xcore.xswitch_t8.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t9 xdut.xcore.dn_t9 xdut.xcore.xswitch_t9.rp xdut.xcore.xswitch_t9.rn @m.xdut.xcore.xswitch_t9.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t10 xdut.xcore.dn_t10 xdut.xcore.xswitch_t10.rp xdut.xcore.xswitch_t10.rn @m.xdut.xcore.xswitch_t10.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t11 xdut.xcore.dn_t11 xdut.xcore.xswitch_t11.rp xdut.xcore.xswitch_t11.rn @m.xdut.xcore.xswitch_t11.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t12 xdut.xcore.dn_t12 xdut.xcore.xswitch_t12.rp xdut.xcore.xswitch_t12.rn @m.xdut.xcore.xswitch_t12.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t13 xdut.xcore.dn_t13 xdut.xcore.xswitch_t13.rp xdut.xcore.xswitch_t13.rn @m.xdut.xcore.xswitch_t13.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_t14 xdut.xcore.dn_t14 xdut.xcore.xswitch_t14.rp xdut.xcore.xswitch_t14.rn @m.xdut.xcore.xswitch_t14.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_b0 xdut.xcore.dn_b0 xdut.xcore.xswitch_b0.rp xdut.xcore.xswitch_b0.rn @m.xdut.xcore.xswitch_b0.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_b1 xdut.xcore.dn_b1 xdut.xcore.xswitch_b1.rp xdut.xcore.xswitch_b1.rn @m.xdut.xcore.xswitch_b1.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_b2 xdut.xcore.dn_b2 xdut.xcore.xswitch_b2.rp xdut.xcore.xswitch_b2.rn @m.xdut.xcore.xswitch_b2.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_b3 xdut.xcore.dn_b3 xdut.xcore.xswitch_b3.rp xdut.xcore.xswitch_b3.rn @m.xdut.xcore.xswitch_b3.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_b4 xdut.xcore.dn_b4 xdut.xcore.xswitch_b4.rp xdut.xcore.xswitch_b4.rn @m.xdut.xcore.xswitch_b4.xcasp.msky130_fd_pr__nfet_01v8[id]
save xdut.xcore.dp_b5 xdut.xcore.dn_b5 xdut.xcore.xswitch_b5.rp xdut.xcore.xswitch_b5.rn @m.xdut.xcore.xswitch_b5.xcasp.msky130_fd_pr__nfet_01v8[id]
tran 0.05n 120n
let vdiff = v(outn) - v(outp)
let vcommon = (v(outn) + v(outp)) / 2
let vbc = v(xdut.xcore.vbc)
let vbl = v(xdut.xcore.vbl)
wrdata midscale.txt vdiff vcommon vbc vbl
let dp_t0 = v(xdut.xcore.dp_t0)
let dn_t0 = v(xdut.xcore.dn_t0)
let rp_t0 = v(xdut.xcore.xswitch_t0.rp)
let rn_t0 = v(xdut.xcore.xswitch_t0.rn)
let ip_t0 = @m.xdut.xcore.xswitch_t0.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t1 = v(xdut.xcore.dp_t1)
let dn_t1 = v(xdut.xcore.dn_t1)
let rp_t1 = v(xdut.xcore.xswitch_t1.rp)
let rn_t1 = v(xdut.xcore.xswitch_t1.rn)
let ip_t1 = @m.xdut.xcore.xswitch_t1.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t2 = v(xdut.xcore.dp_t2)
let dn_t2 = v(xdut.xcore.dn_t2)
let rp_t2 = v(xdut.xcore.xswitch_t2.rp)
let rn_t2 = v(xdut.xcore.xswitch_t2.rn)
let ip_t2 = @m.xdut.xcore.xswitch_t2.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t3 = v(xdut.xcore.dp_t3)
let dn_t3 = v(xdut.xcore.dn_t3)
let rp_t3 = v(xdut.xcore.xswitch_t3.rp)
let rn_t3 = v(xdut.xcore.xswitch_t3.rn)
let ip_t3 = @m.xdut.xcore.xswitch_t3.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t4 = v(xdut.xcore.dp_t4)
let dn_t4 = v(xdut.xcore.dn_t4)
let rp_t4 = v(xdut.xcore.xswitch_t4.rp)
let rn_t4 = v(xdut.xcore.xswitch_t4.rn)
let ip_t4 = @m.xdut.xcore.xswitch_t4.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t5 = v(xdut.xcore.dp_t5)
let dn_t5 = v(xdut.xcore.dn_t5)
let rp_t5 = v(xdut.xcore.xswitch_t5.rp)
let rn_t5 = v(xdut.xcore.xswitch_t5.rn)
let ip_t5 = @m.xdut.xcore.xswitch_t5.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t6 = v(xdut.xcore.dp_t6)
let dn_t6 = v(xdut.xcore.dn_t6)
let rp_t6 = v(xdut.xcore.xswitch_t6.rp)
let rn_t6 = v(xdut.xcore.xswitch_t6.rn)
let ip_t6 = @m.xdut.xcore.xswitch_t6.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t7 = v(xdut.xcore.dp_t7)
let dn_t7 = v(xdut.xcore.dn_t7)
let rp_t7 = v(xdut.xcore.xswitch_t7.rp)
let rn_t7 = v(xdut.xcore.xswitch_t7.rn)
let ip_t7 = @m.xdut.xcore.xswitch_t7.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t8 = v(xdut.xcore.dp_t8)
let dn_t8 = v(xdut.xcore.dn_t8)
let rp_t8 = v(xdut.xcore.xswitch_t8.rp)
let rn_t8 = v(xdut.xcore.xswitch_t8.rn)
let ip_t8 = @m.xdut.xcore.xswitch_t8.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t9 = v(xdut.xcore.dp_t9)
let dn_t9 = v(xdut.xcore.dn_t9)
let rp_t9 = v(xdut.xcore.xswitch_t9.rp)
let rn_t9 = v(xdut.xcore.xswitch_t9.rn)
let ip_t9 = @m.xdut.xcore.xswitch_t9.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t10 = v(xdut.xcore.dp_t10)
let dn_t10 = v(xdut.xcore.dn_t10)
let rp_t10 = v(xdut.xcore.xswitch_t10.rp)
let rn_t10 = v(xdut.xcore.xswitch_t10.rn)
let ip_t10 = @m.xdut.xcore.xswitch_t10.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t11 = v(xdut.xcore.dp_t11)
let dn_t11 = v(xdut.xcore.dn_t11)
let rp_t11 = v(xdut.xcore.xswitch_t11.rp)
let rn_t11 = v(xdut.xcore.xswitch_t11.rn)
let ip_t11 = @m.xdut.xcore.xswitch_t11.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t12 = v(xdut.xcore.dp_t12)
let dn_t12 = v(xdut.xcore.dn_t12)
let rp_t12 = v(xdut.xcore.xswitch_t12.rp)
let rn_t12 = v(xdut.xcore.xswitch_t12.rn)
let ip_t12 = @m.xdut.xcore.xswitch_t12.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t13 = v(xdut.xcore.dp_t13)
let dn_t13 = v(xdut.xcore.dn_t13)
let rp_t13 = v(xdut.xcore.xswitch_t13.rp)
let rn_t13 = v(xdut.xcore.xswitch_t13.rn)
let ip_t13 = @m.xdut.xcore.xswitch_t13.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_t14 = v(xdut.xcore.dp_t14)
let dn_t14 = v(xdut.xcore.dn_t14)
let rp_t14 = v(xdut.xcore.xswitch_t14.rp)
let rn_t14 = v(xdut.xcore.xswitch_t14.rn)
let ip_t14 = @m.xdut.xcore.xswitch_t14.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b0 = v(xdut.xcore.dp_b0)
let dn_b0 = v(xdut.xcore.dn_b0)
let rp_b0 = v(xdut.xcore.xswitch_b0.rp)
let rn_b0 = v(xdut.xcore.xswitch_b0.rn)
let ip_b0 = @m.xdut.xcore.xswitch_b0.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b1 = v(xdut.xcore.dp_b1)
let dn_b1 = v(xdut.xcore.dn_b1)
let rp_b1 = v(xdut.xcore.xswitch_b1.rp)
let rn_b1 = v(xdut.xcore.xswitch_b1.rn)
let ip_b1 = @m.xdut.xcore.xswitch_b1.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b2 = v(xdut.xcore.dp_b2)
let dn_b2 = v(xdut.xcore.dn_b2)
let rp_b2 = v(xdut.xcore.xswitch_b2.rp)
let rn_b2 = v(xdut.xcore.xswitch_b2.rn)
let ip_b2 = @m.xdut.xcore.xswitch_b2.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b3 = v(xdut.xcore.dp_b3)
let dn_b3 = v(xdut.xcore.dn_b3)
let rp_b3 = v(xdut.xcore.xswitch_b3.rp)
let rn_b3 = v(xdut.xcore.xswitch_b3.rn)
let ip_b3 = @m.xdut.xcore.xswitch_b3.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b4 = v(xdut.xcore.dp_b4)
let dn_b4 = v(xdut.xcore.dn_b4)
let rp_b4 = v(xdut.xcore.xswitch_b4.rp)
let rn_b4 = v(xdut.xcore.xswitch_b4.rn)
let ip_b4 = @m.xdut.xcore.xswitch_b4.xcasp.msky130_fd_pr__nfet_01v8[id]
let dp_b5 = v(xdut.xcore.dp_b5)
let dn_b5 = v(xdut.xcore.dn_b5)
let rp_b5 = v(xdut.xcore.xswitch_b5.rp)
let rn_b5 = v(xdut.xcore.xswitch_b5.rn)
let ip_b5 = @m.xdut.xcore.xswitch_b5.xcasp.msky130_fd_pr__nfet_01v8[id]
wrdata midscale_cells.txt dp_t0 dn_t0 rp_t0 rn_t0 ip_t0 dp_t1 dn_t1 rp_t1 rn_t1 ip_t1 dp_t2 dn_t2 rp_t2 rn_t2 ip_t2 dp_t3 dn_t3 rp_t3 rn_t3 ip_t3 dp_t4 dn_t4 rp_t4 rn_t4 ip_t4 dp_t5 dn_t5 rp_t5 rn_t5 ip_t5 dp_t6 dn_t6 rp_t6 rn_t6 ip_t6 dp_t7 dn_t7 rp_t7 rn_t7 ip_t7 dp_t8 dn_t8 rp_t8 rn_t8 ip_t8 dp_t9 dn_t9 rp_t9 rn_t9 ip_t9 dp_t10 dn_t10 rp_t10 rn_t10 ip_t10 dp_t11 dn_t11 rp_t11 rn_t11 ip_t11 dp_t12 dn_t12 rp_t12 rn_t12 ip_t12 dp_t13 dn_t13 rp_t13 rn_t13 ip_t13 dp_t14 dn_t14 rp_t14 rn_t14 ip_t14 dp_b0 dn_b0 rp_b0 rn_b0 ip_b0 dp_b1 dn_b1 rp_b1 rn_b1 ip_b1 dp_b2 dn_b2 rp_b2 rn_b2 ip_b2 dp_b3 dn_b3 rp_b3 rn_b3 ip_b3 dp_b4 dn_b4 rp_b4 rn_b4 ip_b4 dp_b5 dn_b5 rp_b5 rn_b5 ip_b5
.endc
.end
