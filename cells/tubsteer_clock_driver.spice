.subckt tubsteer_clock_driver dvdd vss clk lclk lclkb

* lclk branch, four inverters
xa1p a1 clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small load on the 1 kohm source
xa1n a1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the 1 kohm source
xa2p a2 a1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ fanout of about 2.6
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ fanout of about 2.6
xa3p a3 a2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fanout of about 3
xa3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout of about 3
xa4p lclk a3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ drives the tree and 21 latches
xa4n lclk a3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ drives the tree and 21 latches

* lclkb branch, three inverters
xb1p b1 clk dvdd dvdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a fifth wider than xa1p, so lclkb meets lclk
xb1n b1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ a fifth wider than xa1n, so lclkb meets lclk
xb2p b2 b1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ delay of two lclk-branch stages
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ delay of two lclk-branch stages
xb3p lclkb b2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as the lclk branch
xb3n lclkb b2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the lclk branch

* cross-coupled pair aligning the two branches
xk1p a3 b2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weak, pulls the edges together only
xk1n a3 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, pulls the edges together only
xk2p b2 a3 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ weak, pulls the edges together only
xk2n b2 a3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, pulls the edges together only
.ends tubsteer_clock_driver
