.subckt tubsteer_bias avdd vss iref vbn vbc rep

* replica of a 32-unit bit, always on; its cascode drain is the iref node, which the
* level above ties to vbn so that the loop can be opened at that tie
xswitch xrep avdd rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a weight-32 switch, gate at avdd
xcascode iref vbc xrep vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=1 ad=4.86 as=4.86 pd=34.08 ps=34.08 $ a weight-32 cascode, 0.5 um a unit plus 0.75

* copy of the reference for the vbc generator
xcopy mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=17.6 l=18 nf=1 ad=5.1 as=5.1 pd=35.78 ps=35.78 $ eight units, 9.8 ua
xmirror_in mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long l for ratio, about 0.2 v overdrive
xmirror_out vbc mirror avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ keeps 0.4 v headroom over vbc at ss

* self-cascode: the upper device has the cascode's current density, so node x of
* every switch cell sits where xgen does, and xgen tracks the current-source overdrive
xupper vbc vbc xgen vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 nf=1 ad=1.38 as=1.38 pd=10.08 ps=10.08 $ the cascode of a weight-8 cell at its 9.8 ua
xlower xgen vbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets xgen near 0.4 v

* vbc decoupling, more than ten times the cascode gate capacitance
xdecouple vss vbc vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about 13 pf in inversion; l=20 is the longest binned

.ends tubsteer_bias
