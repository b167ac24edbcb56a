.subckt tubsteer_clock_driver dvdd vss clk lclk lclkb

* lclk branch, four inverters
xa1p a1 clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small load on the 1 kohm source
xa1n a1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the 1 kohm source
xa2p a2 a1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout of about 2.5
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of about 2.5
xa3p a3 a2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ fanout of about 2.5
xa3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout of about 2.5
xa4p lclk a3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ drives the tree and ten latches
xa4n lclk a3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives the tree and ten latches

* lclkb branch, three inverters
xb1p b1 clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small load on the 1 kohm source
xb1n b1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the 1 kohm source
xb2p b2 b1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ delay of two lclk-branch stages
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ delay of two lclk-branch stages
xb3p lclkb b2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same as the lclk branch
xb3n lclkb b2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the lclk branch

* cross-coupled pair aligning the two branches
xk1p a3 b2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weak, pulls the edges together only
xk1n a3 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, pulls the edges together only
xk2p b2 a3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weak, pulls the edges together only
xk2n b2 a3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, pulls the edges together only
.ends tubsteer_clock_driver
