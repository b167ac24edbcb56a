# Run time and simulator tolerances

All runs here are single-threaded ngspice 45 on the schematic netlists, on this project's 8-core machine, with other runs sharing it. Times are wall-clock times of one run, parsing included.

## Timed tone run

`signoff sim signoff/tubsteer.toml tone --corner tt` took 13 min 18 s for the 1325 ns record of the whole DAC (4 warm-up and 128 analysed clocks), with reltol = 1e-3 and tstep = 1 ns in the deck. Parsing the netlist, whose 1055 current-source units each expand the kit's transistor subcircuit, takes about 45 s of that.

## Tolerance check

The review of the plan (R8) asks that dividing reltol by ten move SFDR by less than 0.5 dB. The check ran on the deck that `signoff sim` wrote for the timed run, once as it was and once with reltol = 1e-4, each with plain ngspice on one thread:

| reltol | SFDR (dB) | Power (mW) | vbn drift (mV) | Time |
|---|---|---|---|---|
| 1e-3 | 69.457 | 2.771 | 0.196 | 13 min 18 s |
| 1e-4 | 69.443 | 2.770 | 0.195 | 28 min 17 s |

SFDR moved by 0.014 dB, so the tone decks keep reltol = 1e-3 on top of the configuration's 1e-4. The vbn drift did not change with the tolerance, which showed it to be a start-up fault of the bench rather than a numerical one (see the failures log). Both runs predate the fix of that fault, which changes only the state in which the latches start.

## Static sweep

The static bench steps the 1024 codes in Gray order. One mismatch sample takes about 150 s of analysis plus 45 s of parsing with the configuration's rshunt = 1e10, abstol = 1e-10 and vntol = 1e-5. DNL and INL of sample 1 at tt agree within 0.001 LSB with a run at the default abstol, vntol and no shunt.

The static deck also sets device bypass, which skips the evaluation of a device whose terminal voltages have not moved. The analysis of sample 1 at tt fell from 147 s to 61 s, and DNL and INL were the same to seven digits (0.0370837 and 0.0400901 LSB). Bypass is not used in transient: the tone at reltol = 1e-4 with bypass took 21 min 28 s instead of 28 min 17 s, but its vbn drift read -0.272 mV against +0.195 mV without bypass, so it misplaces the slowly settling bias node.

At ss (-40 C) the sweep fell back to gmin stepping whenever a large bit turned off. The static deck sets gmin = 1e-10, which took the first 128 codes of sample 6 at ss from 270 s and 21156 iterations to 114 s and 8063 iterations, and moved their levels by at most 0.0015 LSB. It does not cure every sample: in the sign-off run of commit e9eca50, samples 2, 3 and 7 at ss and sample 1 at ff still fell back to gmin stepping 500 to 970 times and took 20 to 30 minutes each with eight runs sharing the machine, against 5 to 8 minutes for the others.

## CI

The first CI run (`.ci/run` on a clean clone of commit e9eca50, 8 cores) took 64 min 44 s and 418 CPU minutes, of which the 24 static samples took most. The tone runs took 11 to 25 minutes each with eight runs sharing the machine. On 2 cores the same work would take more than three hours, past CI's 120 minutes, so the static sweep's convergence at ss and ff has to improve before CI can run on such a machine.
