.subckt tubsteer_switch dvdd vss line dp dn vbl vbc outp outn weight=64

* cascode widths in um, on the 5 nm grid
* narrow cascodes have a higher threshold and would leave x of the small cells
* up to 45 mv low, so every cascode gets 0.75 um on top of its 0.5 um a unit
.param wcas={floor((weight*0.5 + 0.75)*200 + 0.5)/200}

* the crr capacitor follows the x-node capacitance, a fixed part from the unary
* switch pair and a part that scales with the cascode, so x is lifted by the same
* fraction of the swing in every cell; fixed_units and wcap_unit are fitted to the
* lift fractions of the switch-cell bench at tt, ss and ff
.param fixed_units=25.4
.param wcap_unit=0.0499
.param wcap={floor(wcap_unit*(weight + fixed_units)*200 + 0.5)/200}

* vbl and vbc decoupling at the switch row, a share for each unit
.param decouple_unit=0.5
.param wdecouple={floor(weight*decouple_unit*200 + 0.5)/200}

* bit-line cascode
xbl com vbl line vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.15 nf=1 ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} $ output cascode's density, so com follows x in every cell; 118 mv past vdsat at ss, 121 mv at ff (headroom bench)

* switches, those of the unary cell in every cell, so each latch sees one load
xswp xp dp com vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode drop 16 mv at ss, 13 mv at ff in a unary cell (headroom bench, t7_switch_drop_mv)
xswn xn dn com vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ triode drop 16 mv at ss, 13 mv at ff in a unary cell (headroom bench, t7_switch_drop_mv)

* output cascodes
xcasp outp vbc xp vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.15 nf=1 ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} $ 2.4 ua/um, near weak inversion, vdsat 44 mv at ss, 64 mv at ff (headroom bench)
xcasn outn vbc xn vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.15 nf=1 ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} $ 2.4 ua/um, near weak inversion, vdsat 44 mv at ss, 64 mv at ff (headroom bench)

* crr inverters, skewed: a switch turning on while its x node is still lifted
* dumps that charge into com, so the replacement edge must lead the turn-on,
* and the lift may trail the turn-off
xinvpn rp dp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, trips low, replacement ahead of the turn-on
xinvpp rp dp dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.225 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, lift after the turn-off
xinvnn rn dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, trips low, replacement ahead of the turn-on
xinvnp rn dn dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.225 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, lift after the turn-off

* crr capacitors, well on the inverter output. Once the x-node size, the size of
* the lowest error spur at 24.2 and 28.9 MHz (-72.3 and -72.2 dbc at tt, against
* -71.4 and -71.2 at half and -71.7 and -72.0 at twice, make crr-sweep)
xcapp rp xp rp rp sky130_fd_pr__pfet_01v8 w={wcap} l=0.5 nf=1 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)} $ lifts x by the unary cell's fraction of the swing
xcapn rn xn rn rn sky130_fd_pr__pfet_01v8 w={wcap} l=0.5 nf=1 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)} $ lifts x by the unary cell's fraction of the swing

* decoupling
xdecouple_vbc vss vbc vss vss sky130_fd_pr__nfet_01v8 w={wdecouple} l=4 nf=1 ad={wdecouple*0.29} as={wdecouple*0.29} pd={2*(wdecouple+0.29)} ps={2*(wdecouple+0.29)} $ inverted, 0.99 pf in a unary cell at ss, 0.97 pf at ff (headroom bench)
xdecouple_vbl vss vbl vss vss sky130_fd_pr__nfet_01v8 w={wdecouple} l=4 nf=1 ad={wdecouple*0.29} as={wdecouple*0.29} pd={2*(wdecouple+0.29)} ps={2*(wdecouple+0.29)} $ inverted, 0.98 pf in a unary cell at ss, 0.96 pf at ff (headroom bench)

.ends tubsteer_switch
