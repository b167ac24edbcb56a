* two bit lines and the rails, values in both notations
.subckt lines vss vbn b0 b1
X0 b0 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.627 pd=4.97 as=0.627 ps=4.97 w=2.2 l=18
X1 b1 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.627 pd=4.97 as=0.627 ps=4.97 w=2.2 l=18
Cw0 b0 b1 1.5e-13
Cw1 b0 vss 300f
Cw2 b1 vbn 0.2p
Cw3 b1 vss
+ 4.0e-13
Cw4 vbn vss 7.66297e-12
.ends lines
