# Crossings of the specification's ranges

The sign-off corners put slow transistors with low supply, cold and high resistors, and fast ones with high supply, hot and low resistors. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside the sign-off.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 125 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 125 C | high |
| ss_hot_low_supply | ss | 1.62 V | 125 C | high |
| ff_cold_high_supply | ff | 1.98 V | -40 C | low |

`make crossings` runs them through `benches/crossings.toml`, which is the sign-off configuration with these six corners added, so every bench, cell and row is the sign-off's own. The benches are switch_cell (switch cell), latch (latch, input buffer and clock driver), loop and startup (bias), headroom, static and fullscale (bias, array and switch cells), and function and midscale (whole DAC). The tone is left out: it takes about 15 CPU minutes a corner and is no block's shortest bench.

## Segmented core

Every figure below comes from one run on the cells and decks of commit acbbe96, which are those of commit 303b11e and of the CI run of commit 9b76230 (the commit that the run was made on added only a planted model fault and notes to them, and it did not land): the command of `make crossings`, `signoff sim benches/crossings.toml switch_cell latch loop startup headroom static fullscale function midscale` at all six crossings, given `-j 3`. It took 133 min and used 317 CPU minutes while `make band` and the CI run shared the machine. The array is the extracted layout, capacitance only, and every other block is the schematic. Each value is the worst of its crossing: the largest where the row has a maximum, the smallest where it has a minimum, the range where it has both. static is the worst of mismatch samples 1 to 8, and fullscale spans -40, 27 and 125 C and 1.62, 1.8 and 1.98 V at each crossing's process and passives.

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ss_passives_low | ff_passives_high | ss_hot_low_supply | ff_cold_high_supply |
|---|---|---|---|---|---|---|---|
| function (LSB) | 1.0 | 0.016 | 0.010 | 0.016 | 0.015 | 0.014 | 0.034 |
| settling (ns) | 8 | 1.44 | 1.37 | 1.41 | 1.43 | 1.78 | 1.22 |
| glitch (pV s) | 5 | 1.33 | 1.30 | 1.20 | 1.42 | 1.76 | 1.18 |
| crr_replace_lead (ps) | 0 or more | -2.2 | 16.7 | 7.5 | 4.7 | 20.5 | 0.3 |
| crr_lift_lag (ps) | 0 or more | 206.2 | 198.8 | 367.6 | 133.2 | 318.5 | 137.7 |
| bit_skew (ps, open, at the half-crossing) | 5 | 3.4 | 179.2 | 14.9 | 50.3 | 43.4 | 8.6 |
| vbc_dip (mV) | 1 | 0.414 | 0.377 | 0.382 | 0.434 | 0.385 | 0.434 |
| vbl_dip (mV) | 1 | 0.052 | 0.043 | 0.049 | 0.050 | 0.037 | 0.055 |
| dnl (LSB) | 0.8 | 0.140 | 0.091 | 0.139 | 0.088 | 0.088 | 0.153 * |
| inl (LSB) | 1.0 | 0.209 | 0.147 | 0.221 | 0.139 | 0.135 | 0.226 * |
| static_additivity (LSB) | 0.05 | 0.0146 | 0.0039 | 0.0033 | 0.0090 | 0.0016 | 0.0198 * |
| fullscale (%) | -2 to 2 | -0.016 to 0.003 | -0.001 to 0.113 | -0.017 to 0.006 | -0.056 to 0.174 | -0.016 to 0.003 | -0.001 to 0.113 |
| headroom (mV) | 50 or more | 87.2 | 85.2 | 79.3 | 80.6 | 82.3 | 85.0 |
| com_capacitance_spread (open) | 0.3 | 2.76 | 3.21 | 3.02 | 2.90 | 3.52 | 2.51 |
| crr_lift_match | 0.1 | 0.056 | 0.039 | 0.061 | 0.049 | 0.058 | 0.049 |
| switch_off_current (LSB) | 0.25 | 0.0000 | 0.0130 | 0.0000 | 0.0016 | 0.0291 | 0.0000 |
| switch_gate_crossing | 0 or more | 0.210 | 0.062 | 0.136 | 0.134 | 0.056 | 0.190 |
| bias_phase_margin (deg) | 60 or more | 85.1 | 86.7 | 84.8 | 87.0 | 87.1 | 84.7 |
| bias_unity_gain | 0.5 to 2 | 0.929 | 0.955 | 0.924 | 0.958 | 0.960 | 0.923 |
| bias_startup (us) | 15 | 9.94 | 12.90 | 9.90 | 12.97 | 13.43 | 9.60 |
| bias_recovery (us) | 12 | 7.49 | 10.63 | 7.47 | 10.62 | 10.99 | 7.22 |
| bias_off_current_10us (uA) | 90 | 32.4 | 48.9 | 32.3 | 49.0 | 49.4 | 33.1 |
| bias_off_current_100us (uA) | 4.5 | 2.30 | 3.48 | 2.29 | 3.48 | 3.53 | 2.34 |

\* From a second run, `signoff sim benches/crossings.toml static --corner ff_cold_high_supply,tt` on the cells of the first run and the decks of commit 3585ad2 with the fallback described below added to the static decks as the commit after 3585ad2 commits it, in a run folder of its own: schematic blocks with the extracted array, capacitance only, mismatch samples 1 to 8. In the first run this column read no DNL or INL: six of its eight samples were refused by the bench's own checks (three with code 1023 below code 0, three with code 0 moving by 350 to 736 LSB between steps of the sweep), and the other two read 13.8 and 14.4 LSB against the superposition check. The cause was the deck, not the circuit: with device bypass on, ngspice's gmin stepping at that crossing ended in a state that is no solution of the circuit, vbn at 1.9 mV with the bias off and 73 mA drawn from avdd, while the same operating point without bypass finds vbn at 0.82 V (one sample, run by hand from the run folder's deck). The static decks now rerun op and the sweep without bypass when op leaves vbn below 0.4 V, which every sample at ff_cold_high_supply did, and print that they did; at tt, where op needs no fallback, the same run read DNL 0.111, INL 0.171 and 0.0050 LSB, as in the CI run. The other five crossings were not run again with the new deck.

One row is missed besides the open ones:

- crr_replace_lead reads -2.2 ps at ss_cold_high_supply: in the worst cell the CRR replacement edge trails its switch's turn-on by 2.2 ps. The sign-off's corners read 4.1 ps or more (CI run of commit 9b76230). Five attempts at the CRR inverters are recorded in the failure notes: the replacement edge follows the inverter's NMOS alone, and the NMOS that meets the row here (6 um, +1.90 ps) moves bit_skew from 11.2 and 13.8 ps to 16.6 and 19.2 ps at tt and ss; none was kept.
- bit_skew and com_capacitance_spread are missed at every crossing, as at the sign-off's corners. bit_skew was then read where each cell's current first passed half its step, and reads 179 ps at ff_hot_low_supply. The row now takes the charge instant of the current (failure notes, skew read at the half-crossing), and the crossings were not run again with it.

Every other row is met at every crossing. These misses stand in `signoff/pending`.

## Binary design

Every figure comes from `make crossings` on the sources of commit 4988c73, one run of `signoff sim benches/crossings.toml` with the nine benches switch_cell, latch, loop, startup, headroom, static, fullscale, function and midscale, except the fullscale row. The array is the extracted layout, capacitance only, and every other block is the schematic. Each value is the worst of its crossing: the largest where the row has a maximum, the smallest where it has a minimum, the range where it has both. static is the worst of mismatch samples 1 to 8, and fullscale spans -40, 27 and 125 C and 1.62, 1.8 and 1.98 V at each crossing's process and passives.

In that run the operating point of fullscale at ff_passives_high, -40 C and 1.8 V failed its gmin and source stepping and fell back to a 10 us transient before the bias had settled, and read 0.644 %. The fullscale deck was mended (failure notes) and its row comes from a second run, `signoff sim benches/crossings.toml fullscale` at the four crossings on the sources of commit 6cc0281. That point still falls back there, now to a 100 us transient, and reads -0.096 %.

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| function (LSB) | 1.0 | 0.038 | 0.012 | 0.025 | 0.019 |
| settling (ns) | 8 | 0.93 | 1.11 | 1.23 | 1.00 |
| glitch (pV s) | 5 | 0.49 | 0.93 | 0.56 | 0.82 |
| dnl (LSB) | 0.8 | 0.303 | 0.214 | 0.302 | 0.207 |
| inl (LSB) | 1.0 | 0.181 | 0.143 | 0.183 | 0.138 |
| static_additivity (LSB) | 0.05 | 0.0030 | 0.0045 | 0.0016 | 0.0031 |
| fullscale (%) | -2 to 2 | -0.019 to -0.001 | -0.012 to 0.022 | -0.020 to 0.001 | -0.096 to 0.019 |
| headroom (mV) | 50 or more | 108.5 | 78.0 | 83.0 | 67.3 |
| com_capacitance_spread | 0.3 | 0.053 | 0.087 | 0.058 | 0.086 |
| switch_off_current (LSB) | 0.25 | 0.0000 | 0.0104 | 0.0002 | 0.0009 |
| crr_replace_lead (ps) | 0 or more | 9.1 | 55.0 | 27.9 | 34.4 |
| crr_lift_lag (ps) | 0 or more | 471 | 378 | 580 | 354 |
| switch_gate_crossing (share of dvdd) | 0.75 or more | 0.946 | 0.954 | 0.984 | 0.923 |
| bias_phase_margin (deg) | 60 or more | 85.8 | 86.7 | 85.6 | 86.9 |
| bias_unity_gain (ratio) | 0.5 to 2 | 0.942 | 0.957 | 0.941 | 0.959 |
| bias_startup (us) | 15 | 9.81 | 12.46 | 9.79 | 12.48 |
| bias_recovery (us) | 12 | 7.27 | 10.19 | 7.23 | 10.23 |
| bias_off_current_10us (uA) | 90 | 32.1 | 48.2 | 32.0 | 48.2 |
| bias_off_current_100us (uA) | 4.5 | 2.30 | 3.48 | 2.29 | 3.48 |

Every row is met at every crossing. The first run of the crossings, before the bit lines were lowered, missed the headroom row at ff_passives_high (30.1 mV), where high resistors raise vbc against the replica's output cascode. That was mended in the bias (failure notes), and the case stays covered by the headroom row of this table, 67.3 mV. The CRR replacement leads the switch's turn-on by only 9.1 ps at ss_cold_high_supply, where the switch gate swings 1.98 V at the slow corner's threshold. The off-side current is largest at ff_hot_low_supply, 0.010 LSB against the 0.25 LSB budget, because the CRR inverter swings only 1.62 V there.
