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
tran 1n 445n
set wr_singlescale
set wr_vecnames
wrdata steps.txt v.xdut.vmeter_p0#branch v.xdut.vmeter_n0#branch v.xdut.vmeter_p1#branch v.xdut.vmeter_n1#branch v.xdut.vmeter_p2#branch v.xdut.vmeter_n2#branch v.xdut.vmeter_p3#branch v.xdut.vmeter_n3#branch v.xdut.vmeter_p4#branch v.xdut.vmeter_n4#branch v.xdut.vmeter_p5#branch v.xdut.vmeter_n5#branch v.xdut.vmeter_p6#branch v.xdut.vmeter_n6#branch v.xdut.vmeter_p7#branch v.xdut.vmeter_n7#branch v.xdut.vmeter_p8#branch v.xdut.vmeter_n8#branch v.xdut.vmeter_p9#branch v.xdut.vmeter_n9#branch
.endc
.end
