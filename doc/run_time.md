# Run time and simulator tolerances

Every simulation here is single-threaded ngspice 45, run through `signoff`, on this project's 8-core machine. The sign-off budget is 200 CPU minutes for the whole of `make check`, faults included, which is 30 minutes on 8 cores and fits CI's 120 minutes on a 2-core machine.

## Sign-off by bench

The table below is printed by `make check` (`python3 -m tubsteer.runtime`) from the run folders of the sign-off, here the CI run of `.ci/run` on a clean clone of commit 6cc0281 with an empty HOME on 8 cores. Each simulation lasts from the first file that signoff writes in its folder to the last, so parsing and post-processing are included; a command bench (model, headroom) counts from its command line to its last file. The extracted array is in every bench that holds the array. "fault" rows are the reruns of the planted faults.

`make band` ran four tone simulations at a time on the same machine during this CI run, so the runs shared the cores and each one's minutes are wall time that overstates its CPU time. The simulations add up to 106.7 minutes, while the whole of `make check` used 77.3 CPU minutes of user time and 1.5 of system time by the shell's `time` around it, and took 21 min 39 s.

| Configuration | Run | Bench | Corner | Runs | Minutes |
|---|---|---|---|---|---|
| array | fault | bit_weights | ff | 1 | 0.1 |
| array | fault | bit_weights | ss | 1 | 0.1 |
| array | fault | bit_weights | tt | 1 | 0.3 |
| array | sign-off | bit_weights | ff | 1 | 0.1 |
| array | sign-off | bit_weights | ss | 1 | 0.1 |
| array | sign-off | bit_weights | tt | 1 | 0.3 |
| tubsteer | fault | function | tt | 1 | 2.0 |
| tubsteer | fault | model | tt | 1 | 4.3 |
| tubsteer | sign-off | fullscale | ff | 9 | 1.6 |
| tubsteer | sign-off | fullscale | ss | 9 | 1.3 |
| tubsteer | sign-off | fullscale | tt | 9 | 1.9 |
| tubsteer | sign-off | function | ff | 1 | 3.8 |
| tubsteer | sign-off | function | ss | 1 | 3.8 |
| tubsteer | sign-off | function | tt | 1 | 3.6 |
| tubsteer | sign-off | headroom | ff | 1 | 0.5 |
| tubsteer | sign-off | headroom | ss | 1 | 0.4 |
| tubsteer | sign-off | headroom | tt | 1 | 1.6 |
| tubsteer | sign-off | latch | ff | 1 | 0.1 |
| tubsteer | sign-off | latch | ss | 1 | 0.2 |
| tubsteer | sign-off | latch | tt | 1 | 0.2 |
| tubsteer | sign-off | loop | ff | 1 | 0.3 |
| tubsteer | sign-off | loop | ss | 1 | 0.4 |
| tubsteer | sign-off | loop | tt | 1 | 0.2 |
| tubsteer | sign-off | midscale | ff | 1 | 2.1 |
| tubsteer | sign-off | midscale | ss | 1 | 2.3 |
| tubsteer | sign-off | midscale | tt | 1 | 2.2 |
| tubsteer | sign-off | model | ff | 1 | 6.1 |
| tubsteer | sign-off | model | ss | 1 | 6.4 |
| tubsteer | sign-off | model | tt | 1 | 6.2 |
| tubsteer | sign-off | startup | ff | 1 | 0.6 |
| tubsteer | sign-off | startup | ss | 1 | 0.6 |
| tubsteer | sign-off | startup | tt | 1 | 0.8 |
| tubsteer | sign-off | static | ff | 8 | 2.3 |
| tubsteer | sign-off | static | ss | 8 | 4.8 |
| tubsteer | sign-off | static | tt | 8 | 2.7 |
| tubsteer | sign-off | switch_cell | ff | 1 | 0.0 |
| tubsteer | sign-off | switch_cell | ss | 1 | 0.0 |
| tubsteer | sign-off | switch_cell | tt | 1 | 0.0 |
| tubsteer | sign-off | tone | ff | 1 | 8.7 |
| tubsteer | sign-off | tone | ss | 1 | 9.2 |
| tubsteer | sign-off | tone | tt | 1 | 9.6 |
| tubsteer | sign-off | tone_bin37 | tt | 1 | 7.3 |
| tubsteer | sign-off | tone_nocrr | tt | 1 | 7.4 |
| all | | | | 88 | 106.7 |

The 78.8 CPU minutes include the tests, the drawing of the array, its DRC, LVS and extraction in both configurations and the four planted faults, and lie well inside the budget of 200. The band-edge tone (tone_bin37) and the headroom bench are new here; the tone runs are shorter than before (about 7 to 10 minutes of shared wall time against 12 to 16 in the run of commit 5b8203e). On a 2-core machine the work should take about 45 minutes, since a tone run of 7 to 8 CPU minutes is the longest single job; no 2-core run was made.

## Static rows

The static rows take each mismatch sample's levels by superposition of 22 DC steps: code 0 and each single bit in turn, so that every step turns one bit on or off from the last solution, then codes 1023 and 511. Each bit's step is taken from the code-0 level just before it. The post-processing refuses a record whose code-0 levels differ by more than 0.02 LSB, and the row static_additivity holds codes 1023 and 511 within 0.05 LSB of the superposition. A sample takes 8 to 22 s of CPU at tt, ss and ff, parsing included.

`make static` keeps the full sweep of all 1024 codes in Gray order, and `make static-agreement` runs both methods for mismatch samples 1 and 2 at every corner. The table below is from `make static-agreement` on the sources of commit 7ff29a4, with the schematic array (the layout was not yet drawn). The full sweeps took 206 to 970 s each, the superpositions 8 to 22 s.

| Corner | Sample | DNL, superposition | DNL, full sweep | INL, superposition | INL, full sweep |
|---|---|---|---|---|---|
| tt | 1 | 0.09518 | 0.09524 | 0.10408 | 0.10490 |
| tt | 2 | 0.11638 | 0.11657 | 0.08476 | 0.08545 |
| ss | 1 | 0.11440 | 0.11449 | 0.12354 | 0.12451 |
| ss | 2 | 0.13484 | 0.13528 | 0.09984 | 0.10056 |
| ff | 1 | 0.07705 | 0.07687 | 0.08747 | 0.08825 |
| ff | 2 | 0.10067 | 0.10064 | 0.07186 | 0.07258 |

The two methods agree within 0.0005 LSB in DNL and 0.001 LSB in INL. The full sweep of ss sample 2 and ff sample 1 fell back to gmin stepping at 2050 points of its log and took 759 and 970 s, while their superpositions needed it at 46 and took 20 and 22 s. The extracted array holds the same devices with their capacitances, which are open at DC, but ngspice draws the mismatch of each device in the order of the netlist, so a sample number names a different draw on the extracted array than on the schematic.

The static decks set device bypass, which skips a device whose terminal voltages have not moved, and gmin = 1e-10, which keeps the cold corner out of gmin stepping at most steps. Bypass is not used in transient, because it misplaced the slowly settling vbn in an earlier tone run.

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
