.subckt tubsteer_switch dvdd vss line dp dn vbl vbc outp outn weight=1

* widths in um, scaled by weight and floored at the kit minimum
.param wsw={max(0.42, weight*0.125)}
.param wn={max(0.42, weight*0.016)}
.param wp={max(0.42, weight*0.004)}
.param wcap={max(0.42, weight*0.07)}

* a crr inverter floored at the minimum width runs fast against its capacitor
* and its bit switches early. Its length is stretched by the width ratio to the
* power stretch, set for each weight so that the bit's charge moves with bit 9's
* (model bench at tt, ss and ff); a full stretch made the small bits late.
.param stretch={weight == 1 ? 0.08 : weight == 2 ? 0.05 : weight == 4 ? 0.01 : weight == 8 ? 0.06 : weight == 16 ? 0.33 : weight == 32 ? 0.82 : weight == 64 ? 0.81 : 1}
.param linv_n={0.15*pow(wn/(weight*0.016), stretch)}
.param linv_p={0.15*pow(wp/(weight*0.004), stretch)}

* narrow cascodes have a higher threshold and would leave x of the small bits
* up to 45 mv low, so every cascode gets 0.75 um on top of its share. The
* bit-line cascode takes the same density, so com tracks x in every bit.
.param wcas={weight*0.5 + 0.75}
.param wbl={weight*0.5 + 0.75}

* every bit loads dp and dn like bit 9. A dummy with source and drain on vss
* takes about 12 % more gate charge per um than a switch sourced at com, so
* the missing width is scaled by 0.89. A stretched inverter counts by its gate area.
.param wgate={512*0.125 + max(0.42, 512*0.016) + max(0.42, 512*0.004)}
.param wdummy={0.42 + 0.89*(wgate - wsw - (wn*linv_n + wp*linv_p)/0.15)}

* bit-line cascode: holds the array's bit line still, so its wire charge no
* longer follows the output imbalance; com is local to the cell
xbl com vbl line vss sky130_fd_pr__nfet_01v8 w={wbl} l=0.15 nf=1 ad={wbl*0.29} as={wbl*0.29} pd={2*(wbl+0.29)} ps={2*(wbl+0.29)} $ 2.4 ua/um like the output cascode

* switches
xswp xp dp com vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ triode drop 10 to 13 mv
xswn xn dn com vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={wsw*0.29} as={wsw*0.29} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ triode drop 10 to 13 mv

* cascodes
xcasp outp vbc xp vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.15 nf=1 ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} $ 2.4 ua/um, near weak inversion
xcasn outn vbc xn vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.15 nf=1 ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)} $ 2.4 ua/um, near weak inversion

* crr inverters, skewed: a switch turning on while its x node is still lifted
* dumps that charge into com, so the replacement edge must lead the turn-on,
* and the lift may trail the turn-off
xinvpn rp dp vss vss sky130_fd_pr__nfet_01v8 w={wn} l={linv_n} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ trips near 0.5 v, replacement 35 to 45 ps ahead of the turn-on
xinvpp rp dp dvdd dvdd sky130_fd_pr__pfet_01v8 w={wp} l={linv_p} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ weak, lift 0.35 to 0.6 ns after the turn-off
xinvnn rn dn vss vss sky130_fd_pr__nfet_01v8 w={wn} l={linv_n} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ trips near 0.5 v, replacement 35 to 45 ps ahead of the turn-on
xinvnp rn dn dvdd dvdd sky130_fd_pr__pfet_01v8 w={wp} l={linv_p} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ weak, lift 0.35 to 0.6 ns after the turn-off

* crr capacitors, well on the inverter output
xcapp rp xp rp rp sky130_fd_pr__pfet_01v8 w={wcap} l=0.5 nf=1 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)} $ lifts x by 0.37 v at ss, 0.45 v at ff
xcapn rn xn rn rn sky130_fd_pr__pfet_01v8 w={wcap} l=0.5 nf=1 ad={wcap*0.29} as={wcap*0.29} pd={2*(wcap+0.29)} ps={2*(wcap+0.29)} $ lifts x by 0.37 v at ss, 0.45 v at ff

* gate load dummies
xdump vss dp vss vss sky130_fd_pr__nfet_01v8 w={wdummy} l=0.15 nf=1 ad={wdummy*0.29} as={wdummy*0.29} pd={2*(wdummy+0.29)} ps={2*(wdummy+0.29)} $ matches the bit 9 load on dp
xdumn vss dn vss vss sky130_fd_pr__nfet_01v8 w={wdummy} l=0.15 nf=1 ad={wdummy*0.29} as={wdummy*0.29} pd={2*(wdummy+0.29)} ps={2*(wdummy+0.29)} $ matches the bit 9 load on dn

.ends
