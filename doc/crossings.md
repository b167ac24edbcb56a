# Crossings of the specification's ranges

The sign-off corners put slow transistors with low supply, cold and high resistors, and fast ones with high supply, hot and low resistors. The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside the sign-off.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 125 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 125 C | high |

`make crossings` runs them through `benches/crossings.toml`, which is the sign-off configuration with these four corners added, so every bench, cell and row is the sign-off's own. The benches are switch_cell (switch cell), latch (latch, input buffer and clock driver), loop and startup (bias), static and fullscale (bias, array and switch cells), and function and midscale (whole DAC). The tone is left out: it takes about 15 CPU minutes a corner and is no block's shortest bench.

## Results

Every figure comes from `make crossings` on the sources of commit 094b6e6, in two runs of `signoff sim benches/crossings.toml` (the seven benches other than fullscale, then fullscale alone). The array is the extracted layout, capacitance only, and every other block is the schematic. Each value is the worst of its crossing: the largest where the row has a maximum, the smallest where it has a minimum, the range where it has both. static is the worst of mismatch samples 1 to 8, and fullscale spans -40, 27 and 125 C and 1.62, 1.8 and 1.98 V at each crossing's process and passives.

| Row | Limit | ss_cold_high_supply | ff_hot_low_supply | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| function (LSB) | 1.0 | 0.059 | 0.046 | 0.149 | 0.047 |
| settling (ns) | 8 | 2.07 | 2.18 | 2.38 | 2.19 |
| glitch (pV s) | 5 | 2.22 | 2.05 | 2.04 | 2.98 |
| dnl (LSB) | 0.8 | 0.239 | 0.162 | 0.245 | 0.163 |
| inl (LSB) | 1.0 | 0.137 | 0.098 | 0.139 | 0.096 |
| static_additivity (LSB) | 0.05 | 0.0038 | 0.0070 | 0.0053 | 0.0062 |
| fullscale (%) | -2 to 2 | 0.061 to 0.130 | 0.125 to 0.192 | 0.064 to 0.135 | 0.120 to 0.186 |
| switch_off_current (LSB) | 0.25 | 0.00006 | 0.032 | 0.0007 | 0.0037 |
| switch_gate_crossing (share of dvdd) | 0.75 or more | 0.947 | 0.951 | 0.978 | 0.927 |
| bias_phase_margin (deg) | 60 or more | 88.5 | 88.7 | 88.5 | 88.7 |
| bias_unity_gain (ratio) | 0.5 to 2 | 0.982 | 0.984 | 0.982 | 0.983 |
| bias_startup (us) | 15 | 9.05 | 10.91 | 9.16 | 10.71 |
| bias_recovery (us) | 12 | 5.43 | 8.50 | 5.05 | 8.59 |
| bias_off_current_10us (uA) | 90 | 34.3 | 50.2 | 34.1 | 50.2 |
| bias_off_current_100us (uA) | 4.5 | 2.31 | 3.48 | 2.31 | 3.48 |

Every row is met at every crossing, so no block needed mending and no crossing is listed as pending. The largest move against the sign-off corners is the off-side current of the switch cell at ff_hot_low_supply, 0.032 LSB against 0.0036 LSB at ff (1.98 V): the CRR inverter swings only 1.62 V there, so node X is lifted 0.40 V against 0.47 V at ff_passives_high (1.98 V), 14.6 n Vt past the cascode's threshold against 17.0. It stays an eighth of the 0.25 LSB budget. The glitch is largest at ff_passives_high (2.98 pV s), where the load is high and the transitions are fast. The two runs took 30 and 2.5 CPU minutes on 8 cores.
