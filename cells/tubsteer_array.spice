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

.subckt tubsteer_array_cell7 vss vbn drain
xa vss vbn drain tubsteer_array_cell6
xb vss vbn drain tubsteer_array_cell6
.ends tubsteer_array_cell7

.subckt tubsteer_array_cell8 vss vbn drain
xa vss vbn drain tubsteer_array_cell7
xb vss vbn drain tubsteer_array_cell7
.ends tubsteer_array_cell8

.subckt tubsteer_array_cell9 vss vbn drain
xa vss vbn drain tubsteer_array_cell8
xb vss vbn drain tubsteer_array_cell8
.ends tubsteer_array_cell9

.subckt tubsteer_array vss vbn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rep
* bit k holds 2^k units
xbit9 vss vbn b9 tubsteer_array_cell9
xbit8 vss vbn b8 tubsteer_array_cell8
xbit7 vss vbn b7 tubsteer_array_cell7
xbit6 vss vbn b6 tubsteer_array_cell6
xbit5 vss vbn b5 tubsteer_array_cell5
xbit4 vss vbn b4 tubsteer_array_cell4
xbit3 vss vbn b3 tubsteer_array_cell3
xbit2 vss vbn b2 tubsteer_array_cell2
xbit1 vss vbn b1 tubsteer_array_cell1
xbit0 vss vbn b0 tubsteer_array_cell0

* replica, 32 units among the array units
xreplica vss vbn rep tubsteer_array_cell5
.ends tubsteer_array
