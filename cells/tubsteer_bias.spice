.subckt tubsteer_bias avdd vss iref vbn vbl vbc rep

* replica of a 32-unit source, always on; its cascode drain is the iref node, which the
* level above ties to vbn so that the loop can be opened at that tie
xline_cascode xcom vbl rep vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=1 ad=4.86 as=4.86 pd=34.08 ps=34.08 $ a weight-32 bit-line cascode, so rep sits where the bit lines do
xswitch xrep avdd xcom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the switch of every cell, gate at avdd
xcascode iref vbc xrep vss sky130_fd_pr__nfet_01v8 w=33.5 l=0.15 nf=1 ad=9.72 as=9.72 pd=67.58 ps=67.58 $ twice a weight-32 cascode: its drain is vbn, and the lower vgs lifts x for the bit-line cascode

* copy of eight units for the cascode gate generators
xcopy0 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xcopy1 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xcopy2 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xcopy3 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xcopy4 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xcopy5 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xcopy6 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xcopy7 mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xmirror_in mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide, near weak inversion
xmirror_line vbl mirror avdd avdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ saturated, 433 mv past vdsat at ss, 761 mv at ff (headroom bench)
xmirror_cascode vbc mirror avdd avdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ saturated, 265 mv past vdsat at ss, 619 mv at ff (headroom bench)

* vbl: a self-cascode whose diode has the bit-line cascodes' current density,
* so the bit lines sit where xline does
xline_upper vbl vbl xline vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 nf=1 ad=1.38 as=1.38 pd=10.08 ps=10.08 $ the bit-line cascode of a weight-8 cell at its 9.8 ua
xline_lower xline vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets the bit lines near vov + 0.1 v

* vbc: the stack of a unary cell at an eighth of its current, standing on a copy
* of the bit-line level; only the bit-line cascode's drop is a resistor
xstack_cascode vbc vbc xstack vss sky130_fd_pr__nfet_01v8 w=4.095 l=0.15 nf=1 ad=1.188 as=1.188 pd=8.77 ps=8.77 $ unary output cascode's density, diode
xstack_switch xstack avdd xstack_com vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unary switch's density, so x carries its drop
xstack_step xstack_com xstack_line vss sky130_fd_pr__res_high_po_0p35 l=12 $ vds of the bit-line cascodes
xstack_line xstack_line vbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xline_lower at the same current, so the stack stands on the bit-line level

* decoupling, more than ten times the cascode gate capacitance
xdecouple vss vbc vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ about 13 pf in inversion; l=20 is the longest binned
xdecouple_line vss vbl vss vss sky130_fd_pr__nfet_01v8 w=80 l=20 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ the same for vbl

.ends tubsteer_bias
