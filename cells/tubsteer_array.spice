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

.subckt tubsteer_array vss vbn u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 b0 b1 b2 b3 b4 b5 rep
xu0 vss vbn u0 tubsteer_array_cell6
xu1 vss vbn u1 tubsteer_array_cell6
xu2 vss vbn u2 tubsteer_array_cell6
xu3 vss vbn u3 tubsteer_array_cell6
xu4 vss vbn u4 tubsteer_array_cell6
xu5 vss vbn u5 tubsteer_array_cell6
xu6 vss vbn u6 tubsteer_array_cell6
xu7 vss vbn u7 tubsteer_array_cell6
xu8 vss vbn u8 tubsteer_array_cell6
xu9 vss vbn u9 tubsteer_array_cell6
xu10 vss vbn u10 tubsteer_array_cell6
xu11 vss vbn u11 tubsteer_array_cell6
xu12 vss vbn u12 tubsteer_array_cell6
xu13 vss vbn u13 tubsteer_array_cell6
xu14 vss vbn u14 tubsteer_array_cell6
xb0 vss vbn b0 tubsteer_array_cell0
xb1 vss vbn b1 tubsteer_array_cell1
xb2 vss vbn b2 tubsteer_array_cell2
xb3 vss vbn b3 tubsteer_array_cell3
xb4 vss vbn b4 tubsteer_array_cell4
xb5 vss vbn b5 tubsteer_array_cell5
xrep vss vbn rep tubsteer_array_cell5
.ends tubsteer_array
