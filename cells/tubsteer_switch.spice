.subckt tubsteer_switch dvdd vss line dp dn vbl vbc outp outn weight=64

* cascode widths in um, on the 5 nm grid
* narrow cascodes have a higher threshold and would leave x of the small cells
* up to 45 mv low, so every cascode gets 0.75 um on top of its 0.5 um a unit
.param wcas={floor((weight*0.5 + 0.75)*200 + 0.5)/200}

* the crr capacitor follows the x-node capacitance, which is the fixed switch
* and inverter part (worth xfixed units of cascode) plus the cascode's share,
* so x is lifted by the same fraction of the swing in every cell
.param xfixed=26.5
.param wcap_unit=0.0493
.param wcap={floor(wcap_unit*(weight + xfixed)*200 + 0.5)/200}

* vbl and vbc decoupling at the switch row, a share for each unit
.param decouple_unit=0.5
.param wdecouple={floor(weight*decouple_unit*200 + 0.5)/200}

* bit-line cascode
xbl com vbl line vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.15 nf=1 ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} $ output cascode's density, so com follows x in every cell

* switches, those of the unary cell in every cell, so each latch sees one load
xswp xp dp com vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode drop of a unary cell
xswn xn dn com vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode drop of a unary cell

* output cascodes
xcasp outp vbc xp vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.15 nf=1 ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} $ 2.4 ua/um, near weak inversion
xcasn outn vbc xn vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.15 nf=1 ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} $ 2.4 ua/um, near weak inversion

* crr inverters, skewed: a switch turning on while its x node is still lifted
* dumps that charge into com, so the replacement edge must lead the turn-on,
* and the lift may trail the turn-off
xinvpn rp dp vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong, trips low, replacement ahead of the turn-on
xinvpp rp dp dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.225 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, lift after the turn-off
xinvnn rn dn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong, trips low, replacement ahead of the turn-on
xinvnp rn dn dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.225 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, lift after the turn-off

* crr capacitors, well on the inverter output
xcapp rp xp rp rp sky130_fd_pr__pfet_01v8 w={wcap} l=0.5 nf=1 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)} $ lift fraction of the unary cell
xcapn rn xn rn rn sky130_fd_pr__pfet_01v8 w={wcap} l=0.5 nf=1 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)} $ lift fraction of the unary cell

* decoupling
xdecouple_vbc vss vbc vss vss sky130_fd_pr__nfet_01v8 w={wdecouple} l=4 nf=1 ad={wdecouple*0.29} as={wdecouple*0.29} pd={2*(wdecouple+0.29)} ps={2*(wdecouple+0.29)} $ inverted, holds vbc against the crr charge
xdecouple_vbl vss vbl vss vss sky130_fd_pr__nfet_01v8 w={wdecouple} l=4 nf=1 ad={wdecouple*0.29} as={wdecouple*0.29} pd={2*(wdecouple+0.29)} ps={2*(wdecouple+0.29)} $ inverted, holds vbl against the com step

.ends tubsteer_switch
