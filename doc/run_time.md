# Run time and simulator tolerances

Every simulation here is single-threaded ngspice 45, run through `signoff`, on this project's 8-core machine. The sign-off budget is 200 CPU minutes for the whole of `make check`, faults included, which is 30 minutes on 8 cores and fits CI's 120 minutes on a 2-core machine.

## Sign-off by bench

With the decoder, the trim and the supply bench the sign-off no longer fits the budget (`signoff/pending`, run_time_budget). The table below is printed by `make check` (`python3 -m tubsteer.runtime`) from the run folders of the sign-off, here of two CI runs of `.ci/run` on clean clones with an empty HOME on 8 cores, with nothing else running: commit 394a59c and commit 1a62891. Their decks and circuits are the same; 1a62891 changes only how the midscale bench's post-processing times the cells and the documents. Each simulation lasts from the first file that signoff writes in its folder to the last, so parsing and post-processing are included, and a command bench (model, headroom, trim, decoder) counts from its command line to its last file. The extracted array is in every bench that holds the array, and the whole-DAC benches hold the extracted decoder. "fault" rows are the reruns of the planted faults.

The simulations add up to 216.3 and 314.6 minutes. By the shell's `time` around `.ci/run`, the run of 394a59c used 217.8 CPU minutes of user time and 3.4 of system time in 49 min 56 s, and the run of 1a62891 315.7 and 4.1 in 68 min 31 s. Most benches ran 10 to 100 % longer in the second run; the cause of that spread between runs on this machine was not examined. The CI run of commit 20a82c8, the same circuits, used 294.5 minutes of user time in 65 min 31 s. Both runs are over the budget of 200 on their own, and the largest parts are the model bench at three corners with its two fault reruns (57.9 and 81.9 minutes), the static bench (23.6 and 35.7), the packaged-supply tone (20.9 and 33.1) and the five tones on ideal supplies (42.7 and 64.3). No 2-core run was made.

| Configuration | Run | Bench | Corner | Runs | Minutes, 394a59c | Minutes, 1a62891 |
|---|---|---|---|---|---|---|
| array | fault | bit_weights | ff | 1 | 0.7 | 0.7 |
| array | fault | bit_weights | ss | 1 | 0.7 | 0.9 |
| array | fault | bit_weights | tt | 1 | 1.5 | 1.8 |
| array | sign-off | bit_weights | ff | 1 | 0.6 | 0.7 |
| array | sign-off | bit_weights | ss | 1 | 0.6 | 0.7 |
| array | sign-off | bit_weights | tt | 1 | 1.3 | 1.6 |
| tubsteer | fault | decoder | tt | 1 | 1.0 | 1.1 |
| tubsteer | fault | function | tt | 1 | 4.3 | 4.6 |
| tubsteer | fault | model | tt | 2 | 25.1 | 27.7 |
| tubsteer | sign-off | ac_fullscale | ff | 1 | 0.4 | 0.7 |
| tubsteer | sign-off | ac_fullscale | ss | 1 | 0.3 | 0.4 |
| tubsteer | sign-off | ac_fullscale | tt | 1 | 1.2 | 2.0 |
| tubsteer | sign-off | ac_midscale | ff | 1 | 0.5 | 0.6 |
| tubsteer | sign-off | ac_midscale | ss | 1 | 0.3 | 0.5 |
| tubsteer | sign-off | ac_midscale | tt | 1 | 1.3 | 2.3 |
| tubsteer | sign-off | decoder | tt | 1 | 0.9 | 1.3 |
| tubsteer | sign-off | decoder_flow | tt | 1 | 1.1 | 1.5 |
| tubsteer | sign-off | fullscale | ff | 9 | 1.2 | 1.6 |
| tubsteer | sign-off | fullscale | ss | 9 | 1.0 | 1.3 |
| tubsteer | sign-off | fullscale | tt | 9 | 1.0 | 1.4 |
| tubsteer | sign-off | function | ff | 1 | 4.0 | 5.1 |
| tubsteer | sign-off | function | ss | 1 | 3.7 | 5.0 |
| tubsteer | sign-off | function | tt | 1 | 4.2 | 4.8 |
| tubsteer | sign-off | function_duty45 | ss | 1 | 4.2 | 7.4 |
| tubsteer | sign-off | headroom | ff | 1 | 0.8 | 0.9 |
| tubsteer | sign-off | headroom | ss | 1 | 0.7 | 1.0 |
| tubsteer | sign-off | headroom | tt | 1 | 0.8 | 1.3 |
| tubsteer | sign-off | headroom_top_trim | ss | 1 | 0.2 | 0.2 |
| tubsteer | sign-off | latch | ff | 1 | 0.4 | 0.6 |
| tubsteer | sign-off | latch | ss | 1 | 0.4 | 0.7 |
| tubsteer | sign-off | latch | tt | 1 | 0.5 | 0.9 |
| tubsteer | sign-off | loop | ff | 1 | 0.2 | 0.2 |
| tubsteer | sign-off | loop | ss | 1 | 0.2 | 0.2 |
| tubsteer | sign-off | loop | tt | 1 | 0.3 | 0.3 |
| tubsteer | sign-off | midscale | ff | 1 | 5.4 | 8.1 |
| tubsteer | sign-off | midscale | ss | 1 | 5.3 | 7.3 |
| tubsteer | sign-off | midscale | tt | 1 | 5.4 | 6.7 |
| tubsteer | sign-off | midscale_duty45 | ss | 1 | 5.8 | 10.0 |
| tubsteer | sign-off | model | ff | 1 | 9.7 | 16.7 |
| tubsteer | sign-off | model | ss | 1 | 10.7 | 16.9 |
| tubsteer | sign-off | model | tt | 1 | 12.4 | 20.6 |
| tubsteer | sign-off | startup | ff | 1 | 1.4 | 2.5 |
| tubsteer | sign-off | startup | ss | 1 | 0.6 | 1.0 |
| tubsteer | sign-off | startup | tt | 1 | 1.8 | 3.1 |
| tubsteer | sign-off | static | ff | 8 | 8.8 | 13.5 |
| tubsteer | sign-off | static | ss | 8 | 8.8 | 12.6 |
| tubsteer | sign-off | static | tt | 8 | 6.0 | 9.6 |
| tubsteer | sign-off | supply | tt | 1 | 20.9 | 33.1 |
| tubsteer | sign-off | switch_cell | ff | 1 | 0.0 | 0.0 |
| tubsteer | sign-off | switch_cell | ss | 1 | 0.0 | 0.0 |
| tubsteer | sign-off | switch_cell | tt | 1 | 0.0 | 0.0 |
| tubsteer | sign-off | tone | ff | 1 | 8.0 | 10.7 |
| tubsteer | sign-off | tone | ss | 1 | 9.2 | 11.3 |
| tubsteer | sign-off | tone | tt | 1 | 8.7 | 11.5 |
| tubsteer | sign-off | tone_bin37 | tt | 1 | 8.6 | 17.4 |
| tubsteer | sign-off | tone_nocrr | tt | 1 | 8.2 | 13.4 |
| tubsteer | sign-off | trim | ff | 1 | 1.6 | 2.0 |
| tubsteer | sign-off | trim | ss | 1 | 1.2 | 1.7 |
| tubsteer | sign-off | trim | tt | 1 | 1.3 | 1.7 |
| tubsteer | sign-off | trim_step | ff | 1 | 0.3 | 0.4 |
| tubsteer | sign-off | trim_step | ss | 1 | 0.3 | 0.5 |
| tubsteer | sign-off | trim_step | tt | 1 | 0.4 | 0.5 |
| all |  |  |  | 108 | 216.3 | 314.6 |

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
