Tubsteer static transfer, all 1024 codes
.include benches/static_circuit.spice

* switch gates from the rails, every code once in Gray order, so each step starts from
* the last solution
vindex index 0 0
.include benches/stimulus/static_sweep.sp

.control
op
* a failed operating point leaves no vector, and the error voids the run
let vbn_op = v(vbn)
* with device bypass, gmin stepping at ff, -40 C and 1.98 V ended in a state that is no
* solution of the circuit: vbn at 1.9 mV, the bias off, with 73 mA drawn from avdd;
* without bypass the same op finds vbn at 0.82 V. A vbn that op leaves below the array
* units' threshold means that, so op and the sweep run again without bypass
if vbn_op < 0.4
  echo static: vbn after op below 0.4 V with device bypass, op and sweep rerun without it
  option bypass=0
  op
  let vbn_op = v(vbn)
end
print vbn_op
save outp outn
dc vindex 0 1023 1
let vdiff = v(outn) - v(outp)
set wr_singlescale
set wr_vecnames
wrdata static_sweep.txt vdiff
.endc
.end
