.subckt tubsteer_bias avdd vss iref vbn vbl vbc rep

* replica of a 32-unit bit, always on; its cascode drain is the iref node, which the
* level above ties to vbn so that the loop can be opened at that tie
xline_cascode xcom vbl rep vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=1 ad=4.86 as=4.86 pd=34.08 ps=34.08 $ a weight-32 bit-line cascode, so rep sits where the bit lines do
xswitch xrep avdd xcom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice a weight-32 switch, gate at avdd, so its drop leaves the bit-line cascode room
xcascode iref vbc xrep vss sky130_fd_pr__nfet_01v8 w=33.5 l=0.15 nf=1 ad=9.72 as=9.72 pd=67.58 ps=67.58 $ twice a weight-32 cascode: its drain is vbn, and the lower vgs lifts x for the bit-line cascode

* copy of the reference for the cascode gate generator
xcopy mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=18 nf=1 ad=5.1 as=5.1 pd=35.78 ps=35.78 $ eight units, 9.8 ua
xmirror_in mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide, near weak inversion
xmirror_out vbc mirror avdd avdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ vdsat 67 mv at ss, so saturated with 0.15 v across it

* self-cascode: the diode has a bit-line cascode's current density, so the bit
* lines sit where xline does; vbc stands a fixed step above vbl, because a second
* self-cascode for vbc moved away from the bit lines over temperature
xline_upper vbl vbl xline vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 nf=1 ad=1.38 as=1.38 pd=10.08 ps=10.08 $ the bit-line cascode of a weight-8 cell at its 9.8 ua
xline_lower xline vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=2.8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets the bit lines near vov + 0.1 v
xstep vbc vbl vss sky130_fd_pr__res_high_po_0p35 l=14 $ vbc above vbl

* decoupling, more than ten times the cascode gate capacitance
xdecouple vss vbc vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about 13 pf in inversion; l=20 is the longest binned
xdecouple_line vss vbl vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ the same for vbl

.ends tubsteer_bias
