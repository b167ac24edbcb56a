Tubsteer small-signal figures at code 1023: supply rejection, input capacitance, output impedance
.include cells/tubsteer_core.spice
.include benches/harness.spice
.include benches/latch_inputs.spice
xdut avdd dvdd 0 iref clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 outp outn tubsteer_core

* clk held low, so every master holds and every slave passes it to the switch gates
vclk clk_src 0 dc 0 ac 0
vt0 t0_src 0 dc {vdd} ac 0
vt1 t1_src 0 dc {vdd} ac 0
vt2 t2_src 0 dc {vdd} ac 0
vt3 t3_src 0 dc {vdd} ac 0
vt4 t4_src 0 dc {vdd} ac 0
vt5 t5_src 0 dc {vdd} ac 0
vt6 t6_src 0 dc {vdd} ac 0
vt7 t7_src 0 dc {vdd} ac 0
vt8 t8_src 0 dc {vdd} ac 0
vt9 t9_src 0 dc {vdd} ac 0
vt10 t10_src 0 dc {vdd} ac 0
vt11 t11_src 0 dc {vdd} ac 0
vt12 t12_src 0 dc {vdd} ac 0
vt13 t13_src 0 dc {vdd} ac 0
vt14 t14_src 0 dc {vdd} ac 0
vb0 b0_src 0 dc {vdd} ac 0
vb1 b1_src 0 dc {vdd} ac 0
vb2 b2_src 0 dc {vdd} ac 0
vb3 b3_src 0 dc {vdd} ac 0
vb4 b4_src 0 dc {vdd} ac 0
vb5 b5_src 0 dc {vdd} ac 0


* each held master is bistable, so a nodeset on its storage node picks the code's
* state (five a latch made every operating point four times slower), and the
* post-processing refuses a run whose switch gates disagree with the code
.nodeset v(xdut.xlatch_t0.x)={vdd}
.nodeset v(xdut.xlatch_t1.x)={vdd}
.nodeset v(xdut.xlatch_t2.x)={vdd}
.nodeset v(xdut.xlatch_t3.x)={vdd}
.nodeset v(xdut.xlatch_t4.x)={vdd}
.nodeset v(xdut.xlatch_t5.x)={vdd}
.nodeset v(xdut.xlatch_t6.x)={vdd}
.nodeset v(xdut.xlatch_t7.x)={vdd}
.nodeset v(xdut.xlatch_t8.x)={vdd}
.nodeset v(xdut.xlatch_t9.x)={vdd}
.nodeset v(xdut.xlatch_t10.x)={vdd}
.nodeset v(xdut.xlatch_t11.x)={vdd}
.nodeset v(xdut.xlatch_t12.x)={vdd}
.nodeset v(xdut.xlatch_t13.x)={vdd}
.nodeset v(xdut.xlatch_t14.x)={vdd}
.nodeset v(xdut.xlatch_b0.x)={vdd}
.nodeset v(xdut.xlatch_b1.x)={vdd}
.nodeset v(xdut.xlatch_b2.x)={vdd}
.nodeset v(xdut.xlatch_b3.x)={vdd}
.nodeset v(xdut.xlatch_b4.x)={vdd}
.nodeset v(xdut.xlatch_b5.x)={vdd}

* test currents into each output, and a copy of one output's load for its admittance
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0
iload 0 load dc 0 ac 0
xrload load 0 sky130_fd_pr__res_generic_po w=4 l=8.18
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.vbn)
print vbn_op
let vdiff_op = v(outn) - v(outp)
let dp_t0 = v(xdut.dp_t0)
let dn_t0 = v(xdut.dn_t0)
let dp_t1 = v(xdut.dp_t1)
let dn_t1 = v(xdut.dn_t1)
let dp_t2 = v(xdut.dp_t2)
let dn_t2 = v(xdut.dn_t2)
let dp_t3 = v(xdut.dp_t3)
let dn_t3 = v(xdut.dn_t3)
let dp_t4 = v(xdut.dp_t4)
let dn_t4 = v(xdut.dn_t4)
let dp_t5 = v(xdut.dp_t5)
let dn_t5 = v(xdut.dn_t5)
let dp_t6 = v(xdut.dp_t6)
let dn_t6 = v(xdut.dn_t6)
let dp_t7 = v(xdut.dp_t7)
let dn_t7 = v(xdut.dn_t7)
let dp_t8 = v(xdut.dp_t8)
let dn_t8 = v(xdut.dn_t8)
let dp_t9 = v(xdut.dp_t9)
let dn_t9 = v(xdut.dn_t9)
let dp_t10 = v(xdut.dp_t10)
let dn_t10 = v(xdut.dn_t10)
let dp_t11 = v(xdut.dp_t11)
let dn_t11 = v(xdut.dn_t11)
let dp_t12 = v(xdut.dp_t12)
let dn_t12 = v(xdut.dn_t12)
let dp_t13 = v(xdut.dp_t13)
let dn_t13 = v(xdut.dn_t13)
let dp_t14 = v(xdut.dp_t14)
let dn_t14 = v(xdut.dn_t14)
let dp_b0 = v(xdut.dp_b0)
let dn_b0 = v(xdut.dn_b0)
let dp_b1 = v(xdut.dp_b1)
let dn_b1 = v(xdut.dn_b1)
let dp_b2 = v(xdut.dp_b2)
let dn_b2 = v(xdut.dn_b2)
let dp_b3 = v(xdut.dp_b3)
let dn_b3 = v(xdut.dn_b3)
let dp_b4 = v(xdut.dp_b4)
let dn_b4 = v(xdut.dn_b4)
let dp_b5 = v(xdut.dp_b5)
let dn_b5 = v(xdut.dn_b5)
set wr_singlescale
set wr_vecnames
wrdata ac_fullscale_op.txt vdiff_op dp_t0 dn_t0 dp_t1 dn_t1 dp_t2 dn_t2 dp_t3 dn_t3 dp_t4 dn_t4 dp_t5 dn_t5 dp_t6 dn_t6 dp_t7 dn_t7 dp_t8 dn_t8 dp_t9 dn_t9 dp_t10 dn_t10 dp_t11 dn_t11 dp_t12 dn_t12 dp_t13 dn_t13 dp_t14 dn_t14 dp_b0 dn_b0 dp_b1 dn_b1 dp_b2 dn_b2 dp_b3 dn_b3 dp_b4 dn_b4 dp_b5 dn_b5

* ports that hardly couple share a run, to save operating points: the inputs with outn,
* and outp with the load's copy. Every ac solves the same operating point again
alter vavdd acmag=1
ac dec 20 1meg 100meg
alter vavdd acmag=0
alter vdvdd acmag=1
ac dec 20 1meg 100meg
alter vdvdd acmag=0
alter vclk acmag=1
alter vt0 acmag=1
alter vb0 acmag=1
alter ioutn acmag=1
ac dec 20 1meg 100meg
alter vclk acmag=0
alter vt0 acmag=0
alter vb0 acmag=0
alter ioutn acmag=0
alter ioutp acmag=1
alter iload acmag=1
ac dec 20 1meg 100meg

let avdd_re = real(ac1.outn - ac1.outp)
let avdd_im = imag(ac1.outn - ac1.outp)
let dvdd_re = real(ac2.outn - ac2.outp)
let dvdd_im = imag(ac2.outn - ac2.outp)
let clk_y = (ac3.clk_src - ac3.clk) / 1e3 / ac3.clk
let clk_re = real(clk_y)
let clk_im = imag(clk_y)
let t0_y = (ac3.t0_src - ac3.t0) / 1e3 / ac3.t0
let t0_re = real(t0_y)
let t0_im = imag(t0_y)
let b0_y = (ac3.b0_src - ac3.b0) / 1e3 / ac3.b0
let b0_re = real(b0_y)
let b0_im = imag(b0_y)
let outn_re = real(ac3.outn)
let outn_im = imag(ac3.outn)
let outp_re = real(ac4.outp)
let outp_im = imag(ac4.outp)
let load_re = real(ac4.load)
let load_im = imag(ac4.load)
wrdata ac_fullscale.txt avdd_re avdd_im dvdd_re dvdd_im clk_re clk_im t0_re t0_im b0_re b0_im outp_re outp_im outn_re outn_im load_re load_im
.endc
.end
