Tubsteer model timing: each bit alone turns on and off, switch outputs metered
.include benches/harness.spice
.include benches/stimulus/steps.sp
xdut avdd dvdd 0 iref clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn tubsteer_metered

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(xdut.vbn)
print vbn_op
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
