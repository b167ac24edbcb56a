# Tubsteer

Tubsteer is a 10-bit, 100 MS/s current-steering DAC in SKY130, the transmit DAC of an industrial powerline modem. It sinks 1.25 mA full scale from two outputs, each loaded by 100 ohm of res_generic_po to avdd and 2 pF, from one 1.8 V supply (1.62 V to 1.98 V) over -40 C to 125 C. The four MSBs drive fifteen unary sources of 64 units and the six LSBs stay binary, so at the midscale transition one unary source and the six binary bits switch instead of all ten bits. Every source is a cascoded-switch cell with charge-removal-replacement (CRR): when a switch turns off, an inverter lifts node X through a PMOS capacitor so that the cascode stops conducting without a slow subthreshold tail, and when it turns on the charge is returned. The technique is from "Design of a 1-V 10-bit 120-MS/s Current-Steering DAC with Transient-Improved Technique" (section IV), carried here to nfet_01v8 and pfet_01v8.

```
 d0..d9, rst_n ─► decoder (registers, rising clk) ─► t0..t14, b0..b5
 clk ───► clock driver ──► lclk, lclkb ──────────────┐  (matched tree to 21 latches)
                                                     ▼
 t0..t14, b0..b5 ─► input buffer ─► master latch ─► rise/fall-time latch ─► dp, dn
 (21 latch inputs)                  (open while clk is high)                 │
                        outn ◄── CASn ── Xn ── SWn ◄── dn                    │
                                   vbc        │                              │
                        outp ◄── CASp ── Xp ── SWp ◄── dp ◄──────────────────┘
                                   vbc        │       CRR inverters lift Xp, Xn
                                             com      through PMOS capacitors
                                              │
                                       vbl ── CSB     bit-line cascode
                                              │
 iref ──► trim (trim0..trim4) ──► bias (replica, vbl, vbc) ─ vbn ─► array: 64 units on u0..u14, 2^j units on b0..b5
```

The top level `tubsteer` (ports avdd, dvdd, vss, iref, clk, rst_n, d0 to d9, trim0 to trim4, outp, outn) puts two blocks in front of tubsteer_core, the analog DAC with 21 latch inputs. The thermometer decoder `tubsteer_decoder` (`rtl/tubsteer_decoder.sv`) registers the host's word on the rising edge of clk and gives t0 to t14 (t_k is on for codes of 64 (k + 1) and more) and b0 to b5 from flip-flops; rst_n low sets them to code 512. It goes through the stock OpenROAD flow (sky130hd) and every bench that holds it simulates its routed layout extracted with its cells, capacitance only. The analog master latches are transparent while clk is high and take the decoder's outputs at the falling edge, which launches the switches. The full-scale trim `tubsteer_trim` sits between the iref pin and the bias replica and scales the current into the replica by about 1 % a step from -13.4 % to +14.8 % at tt (trim4 to trim0, two's complement), never the array. The function and midscale benches run the whole top level. The tone benches, the packaged-supply tone and the model's step record drive the 21 latch inputs from sources through 1 kohm with 150 ps edges, changing 1 ns after the rising edge of clk, as the decoder's flip-flops do, because a tone with the decoder in it would take about twice the CPU time (design review R16).

Every one of the 21 switch cells has the same switch pair and the same CRR inverter pair, those of the unary cell, so every latch sees one load and every switch moves at one instant by construction. Only the bit-line cascode and the output cascodes (current density) and the CRR capacitor (the X-node capacitance) scale with the cell's weight. Each bit line (the track from the array's drains to the switch cell) ends on a bit-line cascode, so node com is local to the switch cell. All blocks are hand-written SPICE in `cells/`, one block a file. The top level `cells/tubsteer_core.spice` adds estimated wire loads between blocks, each with the wire length it assumes. The current-source array is drawn (`layout/tubsteer_array.py`) and every sign-off bench that holds it simulates its extraction, capacitance only. The other blocks are simulated as schematics with junction areas.

## Results

Every figure in the table comes from one run: `.ci/run`, which calls `make check`, on a clean clone of commit 1a62891 with an empty HOME, on 8 cores, with nothing else running. It exited 0 after 68 min 31 s and used 315.7 CPU minutes of user time, far over the budget of 200 (run-time notes, `signoff/pending`). Every figure but bit_skew is the same as in the CI run of commit 20a82c8, the same circuits before the skew was taken at the charge instant. signoff/tubsteer.toml ends SIGNOFF OPEN. signoff/array.toml ends SIGNOFF PASS. In signoff/tubsteer.toml every row and goal passed except the open rows bit_skew and com_capacitance_spread. The function, function_duty45, midscale and midscale_duty45 benches simulate the top level with the decoder's routed layout and the array's layout extracted, both capacitance only; the tone benches, the packaged-supply tone and the AC benches drive the core's 21 latch inputs from sources. Every other block is the schematic with junction areas and estimated wire loads, and signoff prints such rows as "met on the schematic" because part of each bench is schematic. The model rows are the real-number model, whose parameters the model bench measures on those same transistors at the corner. Each value is the worst at its corner: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) or ff (1.98 V, 125 C, low).

| Figure | Limit | tt | ss | ff | Row |
|---|---|---|---|---|---|
| Function error, top level with the extracted decoder, at 90 % of the period from the launching edge | 1.0 LSB | 0.012 | 0.017 | 0.011 | function |
| Output against code 512 with rst_n low two periods, clk running | 1.0 LSB | 0.0039 | 0.0031 | 0.0058 | reset_code |
| SFDR, 5.47 MHz full-scale tone | 60 dB | 70.28 | 70.16 | 70.33 | sfdr |
| SFDR, the same tone through 2 nH and 0.1 ohm on avdd, dvdd and vss | 60 dB at tt | 70.27 |  |  | supply_sfdr |
| Largest error spur at 5.47 MHz (dBc) |  | -75.7 |  |  | tone_error_spur |
| SFDR, 28.9 MHz full-scale tone (band edge) | 60 dB at tt | 69.66 |  |  | sfdr_band_edge |
| Largest error spur at 28.9 MHz (dBc) |  | -72.2 |  |  | band_edge_error_spur |
| SFDR with the CRR capacitors removed | printed | 66.55 |  |  | sfdr_nocrr_tt |
| Midscale settling to 1 LSB from the launching edge, top level | 8 ns | 1.42 | 1.70 | 1.21 | settling |
| Midscale glitch, area of the differential error | 5 pV s | 1.27 | 1.49 | 1.07 | glitch |
| Common-mode excursion on the midscale transition (mV) | printed | 1.54 | 2.20 | 1.16 | common_mode_excursion |
| Settling, clk 45 % high | 8 ns at ss |  | 1.70 |  | settling_duty45 |
| Glitch, clk 45 % high | 5 pV s at ss |  | 1.49 |  | glitch_duty45 |
| Function error, clk 45 % high | 1.0 LSB at ss |  | 0.017 |  | function_duty45 |
| Latency, host's rising edge to the midpoint of the step (ns) | printed | 5.50 | 5.73 | 5.41 | latency |
| Power with the tone, every supply and the reference | 7 mW at tt | 2.86 | 2.52 | 3.38 | power_corners |
| Full-scale error over -40 to 125 C and 1.62 to 1.98 V (%) | 2 % | -0.032 to 0.008 | -0.035 to -0.006 | -0.020 to 0.028 | fullscale |
| Power with every source and decoder register toggling (mW) | printed | 3.75 | 3.20 | 4.63 | power_toggle |
| DNL, worst of mismatch samples 1 to 8, extracted array | 0.8 LSB | 0.111 | 0.138 | 0.089 | dnl |
| INL, same runs | 1.0 LSB | 0.171 | 0.218 | 0.140 | inl |
| Check codes against the superposition | 0.05 LSB | 0.0050 | 0.0034 | 0.0083 | static_additivity |
| SFDR of the real-number model at the same tone | 60 dB at tt | 70.03 | 70.04 | 70.01 | model_sfdr |
| Model's error spur at 5.47 MHz (dBc) |  | -74.8 |  |  | model_error_spur_bin7 |
| Model's error spur at 28.9 MHz (dBc) |  | -70.7 |  |  | model_error_spur_bin37 |
| Trim search residual, reference 10 % high and low (steps) | 0.5 | 0.337 | 0.444 | 0.260 | trim_residual |
| Smallest and largest trim step (%) | 0.7 to 1.3 | 0.841 to 0.995 | 0.865 to 1.008 | 0.810 to 0.961 | trim_step_min, trim_step_max |
| vbn settling after a full-range trim change (us) | 15 us | 5.33 | 3.99 | 6.75 | trim_settle |
| Headroom, least vds less vdsat in the current path (mV) | 50 mV or more | 97.2 | 81.6 | 85.7 | headroom |
| Headroom at the top trim code (mV) | 50 mV at ss |  | 92.8 |  | headroom_top_trim |
| Node com per unit current, cells of weight 8 and up (open) | 0.3 | 2.89 | 3.10 | 2.87 | com_capacitance_spread |
| Skew of a cell against unary cell t7, charge instant (ps, open) | 5 ps | 609 | 613 | 621 | bit_skew |
| CRR replacement ahead of the switch's turn-on, worst cell (ps) | 0 ps or more | 4.1 | 10.6 | 3.1 | crr_replace_lead |
| CRR lift after the switch's turn-off, worst cell (ps) | 0 ps or more | 206 | 375 | 131 | crr_lift_lag |
| Lift of X, largest distance of a cell from the unary cell's | 0.1 | 0.024 | 0.063 | 0.031 | crr_lift_match |
| vbc dip on the midscale transition (mV) | 1 mV | 0.40 | 0.38 | 0.43 | vbc_dip |
| vbl dip on the midscale transition (mV) | 1 mV | 0.049 | 0.046 | 0.052 | vbl_dip |
| Off side of all units 8 ns after turn-off | 0.25 LSB | 0.0003 | 0.0000 | 0.0018 | switch_off_current |
| dp/dn crossing less (com + Vth(SW)) / dvdd + 0.05 | 0 or more | 0.141 | 0.117 | 0.149 | switch_gate_crossing |
| Bias loop phase margin | 60 deg or more | 86.2 | 84.9 | 86.9 | bias_phase_margin |
| Bias loop unity-gain frequency over gm/(2 pi C) | 0.5 to 2 | 0.947 | 0.925 | 0.957 | bias_unity_gain |
| vbn within 0.2 mV after power-up (us) | 15 us | 11.80 | 10.39 | 13.43 | bias_startup |
| vbn within 0.2 mV after the reference returns (us) | 12 us | 9.25 | 7.80 | 11.00 | bias_recovery |
| Output current 10 us after the reference is removed (uA) | 90 uA | 41.7 | 34.7 | 52.3 | bias_off_current_10us |
| Output current 100 us after the reference is removed (uA) | 4.5 uA | 2.91 | 2.41 | 3.70 | bias_off_current_100us |
| PSRR of avdd, worst of 1, 10 and 50 MHz, code 512 / 1023 (dB) | printed | 73.0 / 45.5 | 72.3 / 45.3 | 72.2 / 45.0 | psrr_avdd_midscale, psrr_avdd_fullscale |
| PSRR of dvdd, the same (dB) | printed | 54.6 / 44.0 | 53.5 / 46.0 | 55.2 / 43.9 | psrr_dvdd_midscale, psrr_dvdd_fullscale |
| Input capacitance of clk at the core (fF) | printed | 9.39 | 9.32 | 9.49 | cin_clk |

The rows without a limit in the specification are the project's own, with their reasons in the design review table, the bias notes and the failure notes.

SFDR meets the 66 dB stretch row at every corner, within 0.1 dB of the 70.2 dB of an ideal 10-bit record. With the CRR capacitors removed the tone reads 66.55 dB at tt, so the SFDR gain that the specification asks to be printed is +3.7 dB (goal crr_gain_db). Through a package of 2 nH and 0.1 ohm on avdd, dvdd and vss, with the IP's own decoupling (tubsteer_decoupling, about 600 pF on dvdd and 300 pF on avdd, each with a damped branch), the tone reads 70.27 dB at tt against 70.28 dB on ideal supplies.

The decoder's self-checking bench passes every code and the tone's codes through the RTL into the real-number model with 0 failures, its reset test in Icarus reads no unknown output, and the stock flow routes it with no violation and worst slacks of 1.54 ns (setup) and 0.118 ns (hold) at the slow Liberty corner with a 5 % derate; its extraction holds 840 transistors. With rst_n held low for two periods and clk running the output reads code 512 within 0.0058 LSB at every corner. The trim search finds at every corner a code within half a step of 1.25 mA with the reference 10 % high and 10 % low, the trim is monotonic with steps of 0.81 to 1.01 %, and its range is -13.4 to +14.8 % at tt, short of the -16 % planned at the bottom (`signoff/pending`, trim_range).

Across the transmit band the transistors hold 66.58 dB or more at every band tone from 5.47 to 47.7 MHz at tt, ss and ff (66.65, 66.58 and 66.61 dB, each at 47.7 MHz), and the CRR capacitors lower the error spur at 24.2 and 28.9 MHz by 4.7 to 7.5 dB (-72.3 and -72.2 dBc at tt against -66.7 and -65.2 dBc without them). The model agrees with the transistors within 3 dB at all 16 band tones at every corner (-1.4 to +0.1 dB at tt, -0.8 to +0.4 at ss, -1.7 to +0.3 at ff), so its 1024-clock records stand for the DAC (`make band` on the sources of commit acbbe96, the core before the trim block and the supply decoupling were added; band notes). `make crr-sweep` on the sources of commit 303b11e, the same cells, played the two tones with every CRR capacitor at 0, 0.5, 1 and 2 times its X-node size: the size taken, once the X-node size, gives the lowest error spur at both tones (CRR sweep notes).

The row bit_skew is open. All 21 gates cross the switch threshold within 2 ps of each other, but the charge of the binary cells arrives late, b0 by 609 to 621 ps, since b0 to b2 each deliver 0.71 to 0.98 fC late, nearly the same charge, while their current scales with weight and all carry the unary cell's switch pair (three attempts in the failure notes, judged at the half-crossing of the current, which read 51.4 ps worst). The row com_capacitance_spread cannot hold under the one-geometry rule of the segmented core, since node com per unit current grows as the weight falls (2.87 to 3.10 over the cells of weight 8 and up); three attempts with smaller or shared switch diffusions reached 1.70 at best, with the headroom falling (failure notes). The error spur at 24.2 and 28.9 MHz misses the -74 dBc that the segmented core was expected to reach, -71.2 to -73.0 dBc over the corners; of three attempts, output cascodes 0.3 um long read -75.3 and -73.4 dBc at tt but left the CRR capacitor, the decoupling and the binary timing out of their rows, and were not kept (failure notes).

At the six crossings of the specification's ranges (the command of `make crossings` on the cells and decks of commit acbbe96, schematic blocks with the extracted array, crossing notes) every row that the sign-off meets is met except one: the CRR replacement trails the turn-on by 2.2 ps in the worst cell at slow transistors, -40 C and 1.98 V (five attempts in the failure notes, `signoff/pending`). At fast transistors, -40 C and 1.98 V the static bench's operating point with device bypass was no solution of the circuit; its decks now rerun without bypass when op leaves the bias off, and a second run there reads DNL 0.153 and INL 0.226 LSB (crossing notes). The crossings were not run again on the top level. `make yield`, `make noise` and `make characterise` were not run again on the segmented core, so the yield, noise and characterisation notes still describe the binary design, and the datasheet, written from the CI run named above, gives no yield, thermal noise or compliance (`signoff/pending`).

Planted faults: `tests/faults/t8_switch_on_t7_line.patch` wires unary source t8's switch cell to the bit line of t7 and fails function_tt; `tests/faults/array_unary_unit_narrow.patch` draws one unit of u14 1.0 um wide, which LVS accepts because it compares merged widths within 1 %, and fails the bit-weight row; `tests/faults/unary7_half_cell.patch` gives u7 of the schematic 32 units and fails LVS; `tests/faults/t7_gates_swapped.patch` swaps t7's latch outputs at its switch cell and fails model_sfdr_tt; `tests/faults/decoder_slip.patch` decodes the thermometer with >= instead of > and fails decoder_failures. `tests/faults/t7_weight_slip.patch` types the weight of t7's switch cell as 4 and is not caught by model_sfdr_tt (listed in `signoff/pending`).

## Use

The project needs the `signoff` command (which runs Magic and netgen for the extractions), ngspice, Icarus Verilog (`iverilog`, `vvp`), Yosys and OpenROAD with the stock OpenROAD flow under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, and Python 3 with the packages of `requirements.txt` (numpy, pytest, the klayout module and matplotlib), installed with `python3 -m pip install -r requirements.txt`. `signoff` is the project's sign-off: the last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | builds (the array drawn, the decoder through the flow), then plays the coherent tone on the core at typical and the midscale transitions on the whole top level at typical, through `signoff sim`, which extracts the array and the decoder with Magic and netgen first. Its figures are listed below |
| `make check` | the test command: builds, draws and extracts the array, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | builds, draws and extracts the array (about 11 s) and runs the tests, which fail when the extraction is missing or older than the drawing |
| `make sim BENCH="tone midscale" CORNERS=tt,ss` | draws the array, then runs the named benches of `signoff/tubsteer.toml` at the named corners (tt if none is given) with `signoff sim`, and `SAMPLES=N` sets the mismatch samples. Results land in `build/signoff/tubsteer.sim.BENCH/` |
| `make static SEED=3` | sweeps all 1024 codes at typical under mismatch samples 1 to 3 and prints INL and DNL of sample 3 |
| `make static-agreement` | runs the superposition and the full sweep for samples 1 and 2 at tt, ss and ff and prints DNL and INL of each |
| `make crossings` | runs each block's shortest bench at the six crossings of the specification's ranges (`benches/crossings.toml`) |
| `make stimulus` | rewrites the committed clock and data sources in `benches/stimulus/`, the ngspice sources (NAME.sp) and the timing and codes that the post-processing reads back (NAME.json). The build fails when the committed files differ from what the generator writes |
| `python3 benches/post.py BENCH FOLDER` | prints the figures of one bench from the tables of a finished run in FOLDER (`$SIGNOFF_DIR` when FOLDER is left out), as `name = value` lines, and exits non-zero when a record is missing, garbled or fails a check. The band tones (tone_binN, tone_binN_nocrr) read their records from `build/band` |
| `make layout` | draws the unit array into `build/gds/tubsteer_array.gds` and prints each net's units, centroid and mean squared radius |
| `make extract` | draws and extracts the array, capacitance only, into `build/extracted/tubsteer_array.spice`, and the decoder into `build/extracted/tubsteer_decoder.spice` |
| `make decoder` | runs the decoder through the stock OpenROAD flow (`flow/decoder.py`, sky130hd, one thread) into `build/decoder`, prints its slack at the slow and fast Liberty corners and its routing violations, and writes the routed gate netlist as SPICE over the kit's cells (`build/decoder/tubsteer_decoder.spice`); part of the build |
| `make bit-lines` | extracts the array and prints each bit line's capacitance and the coupling between neighbouring metal-3 trunks, and fails when a bit line reaches 1 pF |
| `make layout-png` | redraws the site map `doc/array.png` |
| `make vss-drop` | calculates the static drop on the array's vss mesh and each bit's error from it, with the buses fed at one end, at both ends and along their length |
| `make yield` | runs the model over 300 mismatch seeds at tt, ss and ff and writes `doc/yield.md` and its plot |
| `make band` | plays tones across the band on the transistors with and without the CRR capacitors at the corners of `BAND_CORNERS` (tt, ss and ff unless set), and on the model at every corner, and writes `doc/band.md` |
| `make crr-sweep` | plays the tones at 24.2 and 28.9 MHz at tt with every CRR capacitor at 0, 0.5, 1 and 2 times its size and writes `doc/crr_sweep.md` |
| `make noise` | estimates the output noise from .noise at codes 0, 511 and 1023 and writes `doc/noise.md` |
| `make characterise` | moves the data edge against the clock edge on the latch bench at 40, 50 and 60 % clock duty, plays a whole-DAC record of codes 0 and 1023 in turn at 50 and 100 MS/s for power by supply and latency, and sweeps iref and the output level on the fullscale bench, at tt, ss and ff, outside the sign-off, and writes `doc/characterisation.md` |
| `make datasheet` | writes `doc/datasheet.md` and its plots from one sign-off run (`DATASHEET_RUN`, the run's folder, named by `DATASHEET_LABEL`; left empty, its figures read not run) and the band notes of make band |

`make typ` takes about about 20 minutes on one core: the build (decoder flow about 1.2 CPU minutes, array drawing and extraction), then the tone at tt (10.9 minutes) and the midscale bench at tt (7.3 minutes), summed from the by-bench times of the CI run of commit 66f86af and not timed as a whole. It prints one line of figures a bench, then one line a row of `signoff/tubsteer.toml` that the figure meets or misses:

| Figure | Bench | Unit | Meaning |
|---|---|---|---|
| vbn_op | both | V | gate voltage of the array units at the operating point |
| sfdr_db | tone | dB | SFDR of the 5.47 MHz full-scale tone over the 128 analysed clocks, first Nyquist zone |
| power_mw | tone | mW | mean power of avdd, dvdd and the reference over the analysed clocks |
| vbn_drift_mv | tone | mV | move of vbn over the analysed clocks; the run is refused above 0.2 mV |
| error_spur_dbc, error_spur_bin | tone | dBc, bin | largest line of the record less the fitted ideal held record, and its bin |
| settle_ns | midscale | ns | from the launching (falling) edge to the last time the output is more than 1 LSB from its final value, 511 to 512 |
| glitch_pvs | midscale | pV s | area of the output's distance from its final value over that clock |
| common_mode_mv | midscale | mV | largest move of (outp + outn) / 2 in that clock |
| vbc_dip_mv, vbl_dip_mv | midscale | mV | largest move of vbc and vbl in that clock |
| latency_ns | midscale | ns | the host's rising edge to the midpoint of the 511 to 512 step |
| replace_lead_ps, lift_lag_ps | midscale | ps | worst cell's CRR replacement ahead of its switch's turn-on, and lift after its turn-off; with a suffix _t0 to _b5, each cell's |
| skew_ps | midscale | ps | worst code-independent skew of a cell against unary cell t7, from the charge instant of its outp cascode current; with a suffix, each cell's |

`signoff sim` extracts whatever drawing is in `build/gds`, so a bare `signoff sim` after a change to the layout script simulates the old array. Every make target that simulates draws the array first.

CI (`.ci/run`) installs what it uses (Icarus from the distribution's packages when it is missing) and calls `make check`, which also prints the minutes of every simulation of the sign-off by bench and corner.

## Model

`model/tubsteer.sv` is a real-number SystemVerilog model of the whole DAC for Icarus (`iverilog -g2012`), with `model/tubsteer_tb.sv` to play a code record through it. It holds each bit's current and the output conductance it adds to the side that carries it. For each bit it holds a delay that moves with the direction of the transition times the output imbalance, and a turn-on and a turn-off time constant. It also holds the load resistor and capacitor of each output. The model bench measures every one of these on the transistors at the corner (the load from the operating-point drop and an AC run of the output node) and types none of the circuit's values in (model notes). `make yield` and `make band` run it for records too long for the sign-off, and the band notes say whether it agrees with the transistors over the band.

## Benches

Every bench is a plain ngspice deck in `benches/`, with post-processing in `benches/post.py` and the measurements in `python/tubsteer/`. Every analysis runs an operating point first and fails if it fails.

| Bench | Circuit | Figures |
|---|---|---|
| function | whole DAC at 100 MS/s, clock and the 21 latch inputs through 1 kohm with 150 ps edges, a code sequence that holds 0 and 1023 and toggles every source both ways | largest error at 90 % of each period from the launching edge, against the endpoint line of the same run |
| function_duty45 | the function bench with clk 45 % high, at ss | the same |
| tone, tone_nocrr | whole DAC, 4 warm-up and 128 analysed clocks of the 5.47 MHz full-scale sine, with and without the CRR capacitors | SFDR from the exact integral of the piecewise-linear record, the largest error spur, power of every supply and the reference |
| tone_bin37 | the tone bench with 37 cycles in the 128 analysed clocks (28.9 MHz, the edge of the transmit band); its deck is written into `build/band` by the build | SFDR, the ideal record's SFDR and the largest error spur |
| midscale | whole DAC, codes 0, 1023, 0, then 511, 512 and 511 twice | settling to 1 LSB and glitch area from the launching edge, latency from the rising edge, common-mode excursion, the dip of vbc and vbl, and for every cell the CRR replacement against its switch's turn-on, the lift against its turn-off and the skew of its outp cascode current against unary cell t7 |
| midscale_duty45 | the midscale bench with clk 45 % high, at ss | the same |
| static | bias, array, switch cells and loads; switch gates from the rails | DNL and INL by superposition of all sources off and each source alone, additivity of codes 1023, 511 and 512 |
| static_sweep | the same circuit, all 1024 codes in Gray order (`make static`, outside the sign-off) | DNL and INL |
| fullscale | trim block at code 0, bias, array, switch cells and loads at code 1023 | full-scale error against 1.25 mA |
| trim | command bench (`benches/trim.py`): the fullscale circuit in one DC sweep of all 32 trim codes at 0.9, 1 and 1.1 times the reference | the code nearest 1.25 mA and its residual in steps with the reference 10 % high and 10 % low, the smallest and largest step, monotonicity |
| trim_step | the startup circuit with the trim stepped from -16 to +15 and back | time for vbn to come within 0.2 mV of its operating point after each step |
| switch_cell | bias and a switch cell of every weight on array stand-ins | off-side current 8 ns after turn-off, lift of node X as a share of the swing for each weight and its spread |
| headroom | command bench (`benches/headroom.py`): trim block at code 0, bias, extracted array, switch cells and loads at code 1023, outputs at their full-scale low level | least vds less vdsat over every array unit, bit-line cascode, output cascode, saturated bias device and the trim block's output mirror and source stacks; capacitance of node com per unit current from an AC run |
| headroom_top_trim | the headroom bench at trim code +15, margins only (`benches/headroom.py 15`) | least vds less vdsat, as in headroom |
| latch | clock driver, input buffer and latch driving a unary switch cell | dp/dn crossing as a share of dvdd, its margin over (com + Vth(SW)) / dvdd + 0.05 from the operating point, clock to crossing |
| loop | bias, array, switch cells and loads, Tian injection at the tie between iref and vbn | phase margin, unity-gain frequency against gm/(2 pi C) |
| startup | the same at code 1023, supplies and reference ramped from zero, then the reference removed and restored | time to 0.2 mV on vbn, output current 10 us and 100 us after removal, recovery time |
| bit_weights | the static deck in the array configuration | each source's current against its weight |
| model | command bench (`benches/model.py`): DC of bias, array and switch cells with the outputs held, an operating point and an AC run of the load, and a transient of the whole DAC in which each source switches alone; then the real-number model in Icarus plays the tone and the band-edge tone | the model's SFDR with the tone bench's code, its error spurs at bins 7 and 37, DNL and INL, the load, and each cell's delay, imbalance term, time constants and fit residuals from the cascodes' channel currents |
| model_units | the DC run of the model bench alone (`make yield`, outside the sign-off) | the current of every array unit of a mismatch sample |
| decoder | command bench (`benches/decoder.py`): the decoder's RTL in Icarus in front of the real-number model with ideal parameters (each cell its weight times 1.25 mA / 1023, 100 ps delay, no delay slope), every code next to its complement and then the tone's codes; and the reset test, rst_n low for four clocks with clk running | mismatches of t and b against the sources of each code, of the settled level against R (2 code - 1023) I_lsb within 0.001 LSB, and of code 512 during reset; samples of t and b that hold x or z after rst_n falls |
| decoder_flow | command bench (`flow/decoder.py`): the decoder through the stock OpenROAD flow into the run's folder | worst setup and hold slack (recovery and removal included) with a 5 % derate, from OpenSTA with one corner's Liberty loaded at a time, and the detailed router's violations |
| noise | bias, array, switch cells with their gates held, loads (`make noise`, outside the sign-off) | .noise at codes 0, 511 and 1023, integrated over the first Nyquist zone |

The static benches drive the switch gates from the rails, because a latch in DC is bistable and has no defined state. The latches, input buffers and clock driver are carried by the function, tone and midscale benches, which play real clock and data edges through the whole DAC. The static rows take each mismatch sample's 1024 levels by superposition of 45 DC steps (all sources off and each source alone in turn, then codes 1023, 511 and 512). The row static_additivity holds the three check codes within 0.05 LSB of the superposition, and `make static-agreement` compares the superposition with the full sweep (run-time notes).

## Blocks

| Subcircuit | Ports | Contents |
|---|---|---|
| tubsteer_core | avdd dvdd vss iref clk t0 ... t14 b0 ... b5 outp outn | top level of the analog DAC, wire loads between blocks, the tie from the replica drain (iref) to vbn |
| tubsteer_bias | avdd vss iref vbn vbl vbc rep | replica bit-line cascode, switch and cascode (drain on iref), vbl generator (self-cascode), vbc from a replica of the unary stack, copies of the unit built of unit instances, decoupling of both |
| tubsteer_array | vss vbn u0 ... u14 b0 ... b5 rep | 960 unary and 63 binary units and 32 replica units, each a separate instance; drawn, with dummies |
| tubsteer_switch | dvdd vss line dp dn vbl vbc outp outn (weight) | bit-line cascode, switch and cascode pairs, two skewed CRR inverters and PMOS capacitors, vbc and vbl decoupling; the switches and inverters are those of the unary cell in every cell |
| tubsteer_trim | avdd vss iref trim0 ... trim4 iout | full-scale trim in front of the core's iref: the reference passed through, sink stacks beside the replica for negative codes, source stacks through an 8 to 7 PMOS mirror for positive codes (see doc/bias.md) |
| tubsteer_latch | dvdd vss lclk lclkb d dp dn | master latch, rise/fall-time latch with NMOS positive feedback, feedthrough-cancelling inverters, switch-gate drivers |
| tubsteer_input_buffer | dvdd vss din d | latch input buffer |
| tubsteer_clock_driver | dvdd vss clk lclk lclkb | clock buffer for lclk and lclkb |
| tubsteer_decoder | dvdd vss clk rst_n d0 ... d9 t0 ... t14 b0 ... b5 | `rtl/tubsteer_decoder.sv` as routed by the stock flow: the input word's thermometer (t_k high when d[9:6] > k) and d[5:0] registered on the rising edge of clk, reset to code 512 by rst_n low; simulated as its extraction, capacitance only |

Latch input t_k or b_j high raises that cell's dp and steers its current into outp, so v(outn) - v(outp) rises with the code, from about -125 mV at code 0 to +125 mV at code 1023. The word is taken at the falling edge of clk and reaches the output about half a period after the rising edge at which the decoder will register it (the latency of the midscale bench). The interface needs reference current I_REF = 39.10 uA (32 LSB currents) into iref.

## Array layout

![Site map of tubsteer_array, each site coloured by its net](doc/array.png)

tubsteer_array is drawn by a klayout.db script, `layout/tubsteer_array.py`, and judged by `signoff/array.toml` (DRC with the kit's KLayout deck and Magic's full rules, LVS, extraction). It is a grid of 35 by 35 sites of 20 um by 4 um (700 um by 140 um), each one nfet_01v8 of W 2.2 um and L 18 um with its own source, drain and gate contacts. With the bit-line trunks below and the vss buses the cell is 700 um by 188 um. A 33 by 33 core holds the 1023 array units (the unary sources u0 to u14 of 64 units each and the binary bits b0 to b5 of 1 to 32 units), the 32 replica units and 34 dummies, and a ring of 136 dummies surrounds it. Dummies have gate, drain and source on vss, and LVS drops them.

Bit 0 takes the centre site. The other core sites are taken in groups of four mirrored about both axes (two on an axis), nearest the centre first, and each group goes to the net that is furthest behind its share (error diffusion), with every unary source dealt as a net of its own. Every centroid therefore lies on the centre and the xy term of a gradient cancels in every net. The binary bits and the replica keep the sites of this deal. The unary sources then share out the sites dealt to them again, in runs of eight pairs (four groups) taken column pair by column pair outward, so that each source holds 7 to 14 columns instead of the 27 to 31 of the deal, and its bit line is shorter. The runs are assigned so that the sources' sums of x² and of y² agree as closely as runs of this size allow. The mean squared radius of every unary source lies within -1.7 % and +3.6 % of that of all 1055 units (37679 um²), and a quadratic bowl that changes the unit current by 1 % at the edge of the core moves no unary source by more than 0.0081 LSB along x or 0.0115 LSB along y. `make layout` prints these figures for every net (on the sources of the helper branch), and `tests/test_layout.py` holds the counts, centroids, mirror pairs, radii and bowl errors.

| Net | Drawing |
|---|---|
| vss | tap and li1 under a met1 rail on every row, via stacks to met4 straps in every second column, met4 buses above and below the array (label on the upper bus) |
| vbn | poly gates contacted through li1 to a met1 line on every row, two met3 straps in columns 11 and 23, which hold no vss stack (label on the strap) |
| u0 to u14, b0 to b5, rep | drain through li1 to a short met1 jog, one met2 track a net in each column that holds the net, one met3 trunk a net below the array (label on the trunk) |

The tracks run along the columns, 0.2 um wide at a 0.715 um pitch, in the order u0, u14, b5, u1, u10, b2, u3, u9, b4, u4, u7, b0, u5, u13, b3, u6, u11, rep, u8, u12, b1, u2 from the drains. The unary sources stand in pairs that hold no column in common, with a lighter net after each pair, so no two unary tracks run side by side anywhere in the array. The metal-3 trunks below the array follow the same order at a 1.6 um pitch (1 um wide, 0.6 um apart), so there long trunks do lie side by side, over up to 604 um. The extracted coupling between nets whose trunks are neighbours is 0.3 to 75.5 fF, about 0.075 fF for each micrometre side by side where only the trunks meet and up to 0.134 fF/um (u11 and rep) where the two nets' tracks also share columns.

The extracted capacitance of each bit line, all capacitors on the net, is below the 1 pF budget, which `tests/test_bit_lines.py` holds on every run of the tests:

| Net | u0 | u1 | u2 | u3 | u4 | u5 | u6 | u7 | u8 | u9 | u10 | u11 | u12 | u13 | u14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fF | 258 | 315 | 462 | 321 | 330 | 342 | 394 | 384 | 401 | 362 | 305 | 363 | 392 | 341 | 278 |

| Net | b0 | b1 | b2 | b3 | b4 | b5 | rep |
|---|---|---|---|---|---|---|---|
| fF | 13.1 | 102 | 70.6 | 152 | 256 | 368 | 466 |

In a trial in which the unary sources kept sites spread over 25 to 30 columns each, on tracks of the same width and pitch, the unary bit lines carried 582 to 941 fF. Both tables come from the extracted layout, capacitance only (`make bit-lines` on the sources of the helper branch). `tests/test_array_drawing.py` traces the drawn connectivity with klayout.db from every transistor's drain to the labelled trunk, and holds each net's units and centroid from the drawing alone. It refuses a drawing in which the drain jogs of a u0 unit and a u1 unit are swapped while the placement stays the same.

LVS merges the parallel units of a source and accepts a total width within 1 %. A unit of one unary source wired to another's track leaves 63 and 65 units (1.6 %), which LVS refuses, but a unit drawn 1.0 um wide instead of 2.2 um leaves 139.6 against 140.8 um (-0.85 %), which it accepts. Such a unit carries 0.44 of a unit's current, so its source is 0.56 LSB low on the extracted array at tt (an operating point outside the sign-off, with the replica diode-connected at 39.1 uA and every bit line at 0.4 V). Only a simulation of the extracted array catches this slip, which is why the planted layout fault is this slip, aimed at the bit-weight row.

The extraction holds no wire resistance, so the static drop on the vss mesh is calculated by hand in `doc/vss_drop.md`. Feeding the vss buses from one end gives the largest drop, up to 1.47 mV at nominal and 1.75 mV at maximum resistance, 3.3 to 3.4 times that with the buses fed at both ends. The added drop runs nearly linearly along the buses and cancels in every source, so the worst source is off by 0.0031 LSB against a 0.05 LSB rule in both cases (`make vss-drop` on the sources of the helper branch, a hand calculation on the drawn geometry, not a simulation).

## Documents

- `doc/datasheet.md`: the datasheet, written by `make datasheet` from a named sign-off run.
- `doc/characterisation.md`: setup and hold, latency, power by supply, full scale against iref, output compliance and the drawn area, written by `make characterise`.
- `doc/model.md`: the real-number model, its equations, how its parameters are measured, and what it leaves out.
- `doc/yield.md`: the model over 300 mismatch seeds, written by `make yield`.
- `doc/band.md`: SFDR and the error spur across the band with and without the CRR capacitors, written by `make band`.
- `doc/crr_sweep.md`: the error spur at 24.2 and 28.9 MHz against the CRR capacitor's size, written by `make crr-sweep`.
- `doc/noise.md`: the output noise estimate, written by `make noise`.
- `doc/design_review.rst`: the failing cases of the design review and what covers each.
- `doc/failures.md`: the design failures met while building, with cause and fix.
- `doc/run_time.md`: CPU minutes of the sign-off by bench, the timed tone run and its tolerance check, and the agreement of the static superposition with the full sweep.
- `doc/vss_drop.md`: the static drop on the array's vss mesh, calculated from the drawn geometry.
- `doc/bias.md`: the cascode gate generators, the bias loop and its start-up, with the bounds of their rows.
- `doc/crossings.md`: each block's shortest bench at the crossings of the specification's ranges.
- `doc/application_notes.md`: the common-mode step at midscale and the loss of the reference current.
