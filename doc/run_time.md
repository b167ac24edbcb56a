# Run time and simulator tolerances

Every simulation here is single-threaded ngspice 45, run through `signoff`, on this project's 8-core machine. The sign-off budget is 200 CPU minutes for the whole of `make check`, faults included, which is 30 minutes on 8 cores and fits CI's 120 minutes on a 2-core machine.

## Sign-off by bench

With the decoder, the trim and the supply bench the sign-off no longer fits the budget (`signoff/pending`, run_time_budget). The CI run of commit 66f86af on a clean clone used 199.7 CPU minutes of user time and 3.4 of system time with its model bench and the two model fault reruns failing at once on a missing cell, which take about 50 minutes more; its simulations by bench added up to 197.9 minutes, with the packaged-supply tone at 24.5, midscale at 6.5 to 7.3 a corner and function at 5.4 to 5.9. The CI run of commit 20a82c8, with the cell list mended, exited 0 after 65 min 31 s and used 294.5 CPU minutes of user time; its by-bench table was not copied here. The table below is the last complete one, from before the decoder.

The table below is printed by `make check` (`python3 -m tubsteer.runtime`) from the run folders of the sign-off, here the CI run of `.ci/run` on a clean clone of commit 8bfcdb2 with an empty HOME on 8 cores, the segmented core, with nothing else running on the machine. Each simulation lasts from the first file that signoff writes in its folder to the last, so parsing and post-processing are included; a command bench (model, headroom) counts from its command line to its last file. The extracted array is in every bench that holds the array. "fault" rows are the reruns of the planted faults.

The simulations add up to 163.3 minutes of wall time each, while the whole of `.ci/run` used 164.4 CPU minutes of user time and 2.4 of system time by the shell's `time` around it, and took 33 min 58 s, within the budget of 200. The CI run of commit d04c8a9, the commit before it, used 164.6 and 2.2 minutes (35 min 3 s). An earlier CI run of the same cells and of the same decks but for the static decks' fallback, whose commit did not land, used 198.5 and 2.2 minutes and took 41 min 16 s: its benches ran 4 to 22 % longer than in the CI run of commit 9b76230 (160.7 minutes with one model fault fewer), and in the two later runs they are back near those times (tone at tt 9.7 minutes, model at tt 9.6, static at ff 8.2 in the run of d04c8a9). The cause of that spread between runs on this machine was not examined, so a run can land 20 % above these figures; 166.8 minutes with 20 % on top is 200. The model bench's two fault reruns take about 19 minutes. On a 2-core machine the work should take about 85 to 90 minutes, within CI's 120; no 2-core run was made.

| Configuration | Run | Bench | Corner | Runs | Minutes |
|---|---|---|---|---|---|
| array | fault | bit_weights | ff | 1 | 0.6 |
| array | fault | bit_weights | ss | 1 | 0.6 |
| array | fault | bit_weights | tt | 1 | 1.3 |
| array | sign-off | bit_weights | ff | 1 | 0.6 |
| array | sign-off | bit_weights | ss | 1 | 0.6 |
| array | sign-off | bit_weights | tt | 1 | 1.3 |
| tubsteer | fault | function | tt | 1 | 3.0 |
| tubsteer | fault | model | tt | 2 | 18.7 |
| tubsteer | sign-off | fullscale | ff | 9 | 2.0 |
| tubsteer | sign-off | fullscale | ss | 9 | 0.8 |
| tubsteer | sign-off | fullscale | tt | 9 | 0.9 |
| tubsteer | sign-off | function | ff | 1 | 4.4 |
| tubsteer | sign-off | function | ss | 1 | 3.0 |
| tubsteer | sign-off | function | tt | 1 | 4.9 |
| tubsteer | sign-off | function_duty45 | ss | 1 | 3.0 |
| tubsteer | sign-off | headroom | ff | 1 | 0.7 |
| tubsteer | sign-off | headroom | ss | 1 | 0.7 |
| tubsteer | sign-off | headroom | tt | 1 | 1.0 |
| tubsteer | sign-off | latch | ff | 1 | 0.4 |
| tubsteer | sign-off | latch | ss | 1 | 0.5 |
| tubsteer | sign-off | latch | tt | 1 | 0.4 |
| tubsteer | sign-off | loop | ff | 1 | 0.2 |
| tubsteer | sign-off | loop | ss | 1 | 0.2 |
| tubsteer | sign-off | loop | tt | 1 | 0.2 |
| tubsteer | sign-off | midscale | ff | 1 | 3.6 |
| tubsteer | sign-off | midscale | ss | 1 | 2.1 |
| tubsteer | sign-off | midscale | tt | 1 | 3.9 |
| tubsteer | sign-off | midscale_duty45 | ss | 1 | 2.3 |
| tubsteer | sign-off | model | ff | 1 | 10.0 |
| tubsteer | sign-off | model | ss | 1 | 10.0 |
| tubsteer | sign-off | model | tt | 1 | 10.2 |
| tubsteer | sign-off | startup | ff | 1 | 0.5 |
| tubsteer | sign-off | startup | ss | 1 | 0.4 |
| tubsteer | sign-off | startup | tt | 1 | 0.4 |
| tubsteer | sign-off | static | ff | 8 | 9.6 |
| tubsteer | sign-off | static | ss | 8 | 9.0 |
| tubsteer | sign-off | static | tt | 8 | 6.6 |
| tubsteer | sign-off | switch_cell | ff | 1 | 0.0 |
| tubsteer | sign-off | switch_cell | ss | 1 | 0.0 |
| tubsteer | sign-off | switch_cell | tt | 1 | 0.0 |
| tubsteer | sign-off | tone | ff | 1 | 9.1 |
| tubsteer | sign-off | tone | ss | 1 | 8.4 |
| tubsteer | sign-off | tone | tt | 1 | 9.8 |
| tubsteer | sign-off | tone_bin37 | tt | 1 | 9.2 |
| tubsteer | sign-off | tone_nocrr | tt | 1 | 7.6 |
| all | | | | 91 | 163.3 |

## Timed tone run of the segmented core

Before the bench list of the segmented core was fixed, one tone ran alone at tt with `signoff sim signoff/tubsteer.toml tone --corner tt --schematic` on the sources of commit 883a290 (the 21 latch inputs driven from sources, the schematic array and the switch cells of the binary design at weight 64): 7 min 23 s of CPU. The segmented core holds 21 latches and 21 switch cells, about 1900 transistors against 1525, and the tone stays the longest single job, so the bench list of the binary design was kept and only the two 45/55 benches at ss were added. The sign-off's own minutes by bench are in the table above.

## Timed tone run and tolerance check

The tone is the longest bench. Run alone with `signoff sim signoff/tubsteer.toml tone --corner CORNER` on the sources of commit 094b6e6, with the extracted array, it took 343 s of CPU at tt, 411 s at ss and 383 s at ff, with reltol = 1e-3 and tstep = 1 ns in the deck.

The review of the plan (R8) asks that dividing reltol by ten move SFDR by less than 0.5 dB. The check ran at tt on the same sources, once as committed and once in a scratch copy whose tone deck had reltol = 1e-4, each with `signoff sim`:

| reltol | SFDR (dB) | Power (mW) | vbn drift (mV) | CPU time |
|---|---|---|---|---|
| 1e-3 | 64.962 | 2.774 | -0.016 | 343 s |
| 1e-4 | 65.152 | 2.773 | -0.017 | 809 s |

SFDR moved by 0.19 dB, so the tone decks keep reltol = 1e-3 on top of the configuration's 1e-4. The check was not repeated on the circuit with bit-line cascodes.
