Tubsteer model timing: each bit alone turns on and off, switch outputs metered
.include benches/harness.spice
.include benches/stimulus/steps.sp
xdut avdd dvdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn tubsteer_metered

* test current into the load node for the AC run; no DC, so the transient does not see it
iload 0 outn dc 0 ac 1

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.vbn)
print vbn_op

* load resistor from the drop at code 0, where outn carries every bit through the meters
let load_drop = v(avdd) - v(outn)
let load_current = i(v.xdut.vmeter_n0) + i(v.xdut.vmeter_n1) + i(v.xdut.vmeter_n2) + i(v.xdut.vmeter_n3) + i(v.xdut.vmeter_n4) + i(v.xdut.vmeter_n5) + i(v.xdut.vmeter_n6) + i(v.xdut.vmeter_n7) + i(v.xdut.vmeter_n8) + i(v.xdut.vmeter_n9)
print load_drop load_current

* load capacitor: the test current less what enters the switch cells, over v(outn)
ac lin 1 100meg 100meg
let cell_current = i(v.xdut.vmeter_n0) + i(v.xdut.vmeter_n1) + i(v.xdut.vmeter_n2) + i(v.xdut.vmeter_n3) + i(v.xdut.vmeter_n4) + i(v.xdut.vmeter_n5) + i(v.xdut.vmeter_n6) + i(v.xdut.vmeter_n7) + i(v.xdut.vmeter_n8) + i(v.xdut.vmeter_n9)
let load_c = imag((1 - cell_current) / v(outn)) / (2 * pi * real(frequency))
let load_r_ac = 1 / real((1 - cell_current) / v(outn))
let node_c = imag(1 / v(outn)) / (2 * pi * real(frequency))
print load_c load_r_ac node_c
save v.xdut.vmeter_p0#branch v.xdut.vmeter_n0#branch v.xdut.vmeter_p1#branch v.xdut.vmeter_n1#branch
save v.xdut.vmeter_p2#branch v.xdut.vmeter_n2#branch v.xdut.vmeter_p3#branch v.xdut.vmeter_n3#branch
save v.xdut.vmeter_p4#branch v.xdut.vmeter_n4#branch v.xdut.vmeter_p5#branch v.xdut.vmeter_n5#branch
save v.xdut.vmeter_p6#branch v.xdut.vmeter_n6#branch v.xdut.vmeter_p7#branch v.xdut.vmeter_n7#branch
save v.xdut.vmeter_p8#branch v.xdut.vmeter_n8#branch v.xdut.vmeter_p9#branch v.xdut.vmeter_n9#branch
* channel currents of the cascodes, without the drain junctions that the meters also carry
save @m.xdut.xswitch0.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch0.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch1.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch1.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch2.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch2.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch3.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch3.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch4.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch4.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch5.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch5.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch6.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch6.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch7.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch7.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch8.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch8.xcasn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xswitch9.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xswitch9.xcasn.msky130_fd_pr__nfet_01v8[id]
tran 1n 445n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v.xdut.vmeter_p0#branch v.xdut.vmeter_n0#branch v.xdut.vmeter_p1#branch v.xdut.vmeter_n1#branch v.xdut.vmeter_p2#branch v.xdut.vmeter_n2#branch v.xdut.vmeter_p3#branch v.xdut.vmeter_n3#branch v.xdut.vmeter_p4#branch v.xdut.vmeter_n4#branch v.xdut.vmeter_p5#branch v.xdut.vmeter_n5#branch v.xdut.vmeter_p6#branch v.xdut.vmeter_n6#branch v.xdut.vmeter_p7#branch v.xdut.vmeter_n7#branch v.xdut.vmeter_p8#branch v.xdut.vmeter_n8#branch v.xdut.vmeter_p9#branch v.xdut.vmeter_n9#branch
let channel0 = @m.xdut.xswitch0.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch0.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel1 = @m.xdut.xswitch1.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch1.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel2 = @m.xdut.xswitch2.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch2.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel3 = @m.xdut.xswitch3.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch3.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel4 = @m.xdut.xswitch4.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch4.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel5 = @m.xdut.xswitch5.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch5.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel6 = @m.xdut.xswitch6.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch6.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel7 = @m.xdut.xswitch7.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch7.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel8 = @m.xdut.xswitch8.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch8.xcasn.msky130_fd_pr__nfet_01v8[id]
let channel9 = @m.xdut.xswitch9.xcasp.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xswitch9.xcasn.msky130_fd_pr__nfet_01v8[id]
wrdata channel.txt channel0 channel1 channel2 channel3 channel4 channel5 channel6 channel7 channel8 channel9
.endc
.end
