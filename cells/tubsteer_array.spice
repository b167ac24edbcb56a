* one instance per unit, so each unit draws its own mismatch; the dummy ring is
* drawn with the layout and, shorted, carries no current, so it is left out here

.subckt tubsteer_array_cell0 vss vbn drain
xcs drain vbn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 39.6 um2 for 0.4 % sigma at 0.3 v overdrive
.ends tubsteer_array_cell0

.subckt tubsteer_array_cell1 vss vbn drain
xa vss vbn drain tubsteer_array_cell0
xb vss vbn drain tubsteer_array_cell0
.ends tubsteer_array_cell1

.subckt tubsteer_array_cell2 vss vbn drain
xa vss vbn drain tubsteer_array_cell1
xb vss vbn drain tubsteer_array_cell1
.ends tubsteer_array_cell2

.subckt tubsteer_array_cell3 vss vbn drain
xa vss vbn drain tubsteer_array_cell2
xb vss vbn drain tubsteer_array_cell2
.ends tubsteer_array_cell3

.subckt tubsteer_array_cell4 vss vbn drain
xa vss vbn drain tubsteer_array_cell3
xb vss vbn drain tubsteer_array_cell3
.ends tubsteer_array_cell4

.subckt tubsteer_array_cell5 vss vbn drain
xa vss vbn drain tubsteer_array_cell4
xb vss vbn drain tubsteer_array_cell4
.ends tubsteer_array_cell5

.subckt tubsteer_array_cell6 vss vbn drain
xa vss vbn drain tubsteer_array_cell5
xb vss vbn drain tubsteer_array_cell5
.ends tubsteer_array_cell6

.subckt tubsteer_array vss vbn u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 b4 b5 rep
* unary sources of 64 units
xunary0 vss vbn u0 tubsteer_array_cell6
xunary1 vss vbn u1 tubsteer_array_cell6
xunary2 vss vbn u2 tubsteer_array_cell6
xunary3 vss vbn u3 tubsteer_array_cell6
xunary4 vss vbn u4 tubsteer_array_cell6
xunary5 vss vbn u5 tubsteer_array_cell6
xunary6 vss vbn u6 tubsteer_array_cell6
xunary7 vss vbn u7 tubsteer_array_cell6
xunary8 vss vbn u8 tubsteer_array_cell6
xunary9 vss vbn u9 tubsteer_array_cell6
xunary10 vss vbn u10 tubsteer_array_cell6
xunary11 vss vbn u11 tubsteer_array_cell6
xunary12 vss vbn u12 tubsteer_array_cell6
xunary13 vss vbn u13 tubsteer_array_cell6
xunary14 vss vbn u14 tubsteer_array_cell6

* bit j holds 2^j units
xbit5 vss vbn b5 tubsteer_array_cell5
xbit4 vss vbn b4 tubsteer_array_cell4
xbit3 vss vbn b3 tubsteer_array_cell3
xbit2 vss vbn b2 tubsteer_array_cell2
xbit1 vss vbn b1 tubsteer_array_cell1
xbit0 vss vbn b0 tubsteer_array_cell0

* replica, 32 units among the array units
xreplica vss vbn rep tubsteer_array_cell5
.ends tubsteer_array
