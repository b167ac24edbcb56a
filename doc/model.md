# Real-number model

The model (`model/tubsteer.sv`, module `tubsteer_model`) is real-number SystemVerilog for Icarus (`iverilog -g2012`). It stands for tubsteer_core with its two output loads: the clock and the 21 latch inputs in, the voltages of outp and outn out. Every parameter is measured on the transistors at the corner by the model bench, and none is fitted to the tone.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | the latches take t and b at its falling edge |
| t[14:0] | in | unary sources t0 to t14, 64 LSB each, thermometer coded |
| b[5:0] | in | binary bits b0 to b5, 1 to 32 LSB |
| outp, outn | out, real | output voltages (V) |

A source that is on steers its current into outp, so v(outn) - v(outp) rises with the code. The ports are those of the decoder's outputs, and the next step puts the synthesised decoder (tubsteer_decoder) in front of the model, whose levels its self-checking bench then compares with the codes it sends. Until then the testbench `model/tubsteer_tb.sv` decodes each code itself and drives t and b 1 ns after the rising edge of clk, as the decoder's flip-flops will.

## Equations

Cell i (t0 to t14, then b0 to b5) carries the current I_i. When the falling edge of clk captures a new value of its input, the cell's share s_i of its current on outp starts to move after the delay t_i and follows

    s_i(t) = s_new + (s_old - s_new) exp(-(t - t_edge - t_i) / tau)

with tau = tau_rise,i when the cell turns on and tau_fall,i when it turns off. outp carries I_i s_i and outn carries I_i (1 - s_i), so a cell steers its current without a common-mode glitch. The delay depends on the direction of the transition times the output imbalance at the edge,

    t_i = t0_i + c_i D v_edge,

where D is +1 when the cell's current moves to outp and -1 when it moves to outn, and v_edge is v(outn) - v(outp) at the edge. Each output node is the load and the array's output conductance, which grows with the current on that side:

    C dv/dt = (V_avdd - v)/R - i(t) - g(t) (v - v_ref),    g(t) = sum_i g_i i_i(t) / I_i

with R the load resistor and C the capacitance of the whole node, both measured at the corner, and v_ref = V_avdd - 62.5 mV, the output level at which the currents are measured. The cell currents are evaluated in closed form, so the timing of a transition inside a step is exact, and the node equation is integrated in 10 ps steps with the current taken as linear over each step. Between the settling of the last transition and the next edge nothing moves, and the model waits for the edge.

## Parameters

| Parameter | Per | Measured by |
|---|---|---|
| I_i | cell | DC operating point of bias, array and switch cells with every gate on one side and both outputs held at v_ref, both sides averaged (`benches/model_currents.sp`) |
| g_i | cell | the same with the held output moved 62.5 mV either side of v_ref |
| R | | operating point of the whole core at code 0: the drops across both loads over the current of the 21 switch cells, through a 0 V meter at each cell's output (`benches/model_steps.sp`) |
| C | | AC runs of outp and outn at 100 MHz in the same deck: a test current into the node over its voltage, the whole node, both nodes averaged |
| t0_i, tau_rise,i, tau_fall,i | cell | transient of the whole core, every cell switching alone in both directions, from the channel currents of its two output cascodes (`benches/model_steps.sp`) |
| c_i | binary bit, or shared by the fifteen unary sources | the same transient |
| polarity of I_i | cell | the side that gains the cell's current when its input turns on, in the same transient |
| unit currents | unit | the DC run, read from each of the 1023 array units by source (for `make yield`) |

The DC run switches device bypass off. With bypass on, as in the static circuit, a device that the solver skips keeps the current of its last evaluation, and in the binary design the currents read from the devices were wrong by up to 35 nA in its largest bit at tt. The currents are printed with ten digits. The array is read from the sign-off netlist, flat when extracted or hierarchical as a schematic, down to each unit's transistor.

## Timing

The step record (`codes.step_codes`, 72 clocks) switches every cell alone in both directions. Each binary bit turns on and off again next to code 0 and off and on again next to code 1023. Behind the decoder a unary source switches alone only between codes 64k and 64(k + 1), so the record climbs from 0 to 960 and t_k turns on, off and on again there (64k, 64(k + 1), 64k, 64(k + 1)). A unary turn-on within a few clocks of a turn-off is slower than one in a run of turn-ons alone, and in a tone there is always a turn-off close by, so every unary turn-on of the record but t0's first follows a turn-off one or two clocks earlier; t0's first follows b5 turning off. The step from 960 to 1023 moves six bits together and is not used.

For each lone transition the bench takes the cell's channel current (the outp cascode's `id` less the outn cascode's) over the clock after the launching edge, normalised from 0 to 1, and its area of 1 - r, the charge that the transition moves late over the step. In the model that area is t_i + tau, with the imbalance taken from the model's own static levels.

- A binary bit has four areas, which give c_i, t0_i + tau_rise,i and t0_i + tau_fall,i by least squares.
- A unary source has one area each way, so the fifteen sources are fitted together over their thirty areas: one slope c and one difference tau_fall - tau_rise for the group, and t0 + tau_rise for each source.

The split of each cell's sums between delay and time constant is then the one t0 that fits its own waveforms best in charge (the running integral of the difference), with the delay kept at zero or more over the whole output swing and every time constant at 5 ps or more. The split lies on a 1 ps grid, and the sums, which carry the charge, are kept exactly. The bench prints, for every cell, the rms of the area fit (ps), the rms charge residual (ps) and the rms of the waveform residual (% of the step).

## Load

The load resistor is read from the operating point of the whole core at code 0: the drops across both loads over the current that all 21 switch cells draw through their meters. Summed over both sides, the figure holds whichever side the latches take at the operating point, which a nodeset only suggests. The capacitor is the whole output node: the imaginary part of a 1 A test current into the node over its voltage at 100 MHz, which counts the load capacitor, its wiring and the output capacitance of all 21 switch cells. One node carries the cells that are on and the other those that are off, so the two nodes are averaged. The bench prints the result as c_load_pf, and beside it the part outside the switch cells (c_outside_pf), the test current less what enters the cells through their meters.

The timing comes from the cascodes' channel currents and not from the meters, because a meter also carries the charge of its own cell's output capacitance. The first model took its timing from the meters and C from the outside part, so each cell's share of the node was counted in its own waveform, and the largest bit of the binary design lagged by its own R C (15.8 ps) in the model and not in the transistors. A channel current carries none of the node's charge, so the whole node is counted once, in C.

The DC run gives the resistor a second time, from the held outn level over the hold source's current (r_load_held_ohm), and the unit run of a mismatch sample takes its static figures with that value.

No constant of the circuit is typed into the model's parameters. The supply is the corner's (SIGNOFF_VDD). The 62.5 mV between the supply and v_ref is the level at which the DC run holds the outputs, so the model uses the currents at the level where they were measured. The 10 ps step of the node integration, the 1 ps grid and the 5 ps least time constant of the timing fit, and the clock period, first edge and data delay of the records are settings of the model and its benches, not of the circuit.

## Model bench

`benches/model.py` is one command bench of `signoff/tubsteer.toml`. It lists bias, array, switch cell, latch, input buffer and clock driver in its cells, writes its decks with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs the two decks, writes `parameters.txt`, compiles the model and plays the specification's tone (bin 7 of the 128-clock record) and the band-edge tone (bin 37). SFDR and the error spur are measured by the same code as the tone benches (`measure.sfdr`, `measure.error_spur`). The bench fails on any failed simulation, unreadable record or missing parameter, and on a step record that is not the generator's. The model reads its parameter file and stops on a missing or unknown name, on a time constant that is not positive, or on a delay that would turn negative over the output swing.

| Figure | Meaning |
|---|---|
| sfdr_db | SFDR of the 5.47 MHz tone through the model |
| error_spur_dbc_bin7, error_spur_bin_bin7 | largest line of the model's record less the fitted ideal held record, and its bin, at 5.47 MHz |
| error_spur_dbc_bin37, error_spur_bin_bin37 | the same at 28.9 MHz |
| sfdr_db_binN, ideal_sfdr_db_binN | SFDR of the model and of the ideal held record at bins 7 and 37 |
| dnl_lsb, inl_lsb, full_scale_ma | static figures of the model's levels, without mismatch |
| r_load_ohm, c_load_pf, c_outside_pf, r_load_held_ohm | the load |
| NAME_delay_ps, NAME_imbalance_ps | t0 and c times the full-scale imbalance R I_FS of cell NAME (t0 to t14, b0 to b5) |
| NAME_rise_ps, NAME_fall_ps | time constants |
| NAME_area_residual_ps, NAME_charge_residual_ps, NAME_waveform_residual_pct | residuals of the timing fit |

| Mode | Bench | Purpose |
|---|---|---|
| `python3 benches/model.py` | model | rows model_sfdr_tt and model_sfdr, the error-spur rows and goals against the tone and tone_bin37 benches |
| `python3 benches/model.py units` | model_units | the DC run alone, for the unit currents of a mismatch sample (`make yield`) |
| `python3 benches/model.py band`, `band_nocrr` | model_band, model_band_nocrr | the band tones and a 1024-clock record at 29.0 MHz, with the timing of the core with or without its CRR capacitors (`make band`) |

The planted fault `tests/faults/t7_weight_slip.patch` types the weight of unary source t7's switch cell as 4 instead of 64. The model bench measures t7's current and timing on that cell, but the row model_sfdr_tt does not fail (70.02 dB at tt), so the fault stands in signoff/pending. A wire load on dp_t7 typed as 3.6 pF instead of 3.6 fF, the first form of this fault, read 60.12 dB with the present step record and was no longer caught (failure notes). The fault `tests/faults/t7_gates_swapped.patch`, planted beside it, swaps t7's latch outputs at its switch cell, so that t7 steers to the wrong side: the model reads 24.34 dB at tt (signoff sim model on the patched sources of commit acbbe96) and the row fails.

## Agreement

Every figure below comes from the CI run of commit 8bfcdb2 (`.ci/run` on a clean clone, `make check`): the model bench at tt, ss and ff and the tone and tone_bin37 benches at tt on the same sources. The transistor figures are the schematic blocks with the extracted array, capacitance only; the model's are the real-number model with the parameters that the model bench measured on those transistors at the corner. The error spurs of the transistors are measured at tt only (stretch rows of the tone and tone_bin37 benches).

| Figure | tt | ss | ff |
|---|---|---|---|
| Model SFDR, 5.47 MHz (dB) | 70.03 | 70.04 | 70.01 |
| Transistor SFDR, 5.47 MHz (dB), tone bench | 70.28 | 70.16 | 70.33 |
| Model error spur, bin 7 (dBc, bin) | -74.78 (63) | -75.27 (63) | -75.14 (63) |
| Transistor error spur, bin 7 (dBc, bin), tone bench | -75.70 (63) | not run | not run |
| Model error spur, bin 37 (dBc, bin) | -70.66 (17) | -70.54 (17) | -69.97 (17) |
| Transistor error spur, bin 37 (dBc, bin), tone_bin37 bench | -72.19 (17) | not run | not run |
| Model DNL and INL, no mismatch (LSB) | 0.011, 0.011 | 0.011, 0.009 | 0.012, 0.014 |
| R (ohm) | 99.97 | 109.48 | 95.12 |
| C, whole node (pF) | 2.456 | 2.722 | 2.206 |

At tt the model's SFDR lies 0.25 dB under the transistors' (goal model_sfdr_error_db), its error spur 0.92 dB above theirs at 5.47 MHz and 1.52 dB above at 28.9 MHz, each in the same bin (the four goal rows of design review R29). The band notes compare the model with the transistors at all 16 band tones at tt, ss and ff.

The timing of every cell at tt, from the same run, is below (printed by `python3 -m tubsteer.model_notes` from the model bench's figures). The imbalance term is c times the full-scale imbalance; the residuals are the rms of the area fit, the rms charge residual and the rms waveform residual (% of the step).

| Cell | Delay t0 (ps) | Imbalance term (ps) | tau rise (ps) | tau fall (ps) | Area residual (ps) | Charge residual (ps) | Waveform residual (%) |
|---|---|---|---|---|---|---|---|
| t0 | 355.9 | 6.85 | 78.9 | 84.5 | 3.41 | 3.47 | 1.75 |
| t1 | 354.9 | 6.85 | 79.7 | 85.3 | 3.37 | 3.41 | 1.74 |
| t2 | 354.9 | 6.85 | 79.6 | 85.2 | 3.38 | 3.41 | 1.74 |
| t3 | 353.9 | 6.85 | 80.7 | 86.3 | 3.29 | 3.31 | 1.73 |
| t4 | 353.9 | 6.85 | 80.6 | 86.2 | 3.27 | 3.27 | 1.72 |
| t5 | 353.9 | 6.85 | 80.9 | 86.5 | 3.29 | 3.30 | 1.73 |
| t6 | 352.9 | 6.85 | 81.9 | 87.5 | 3.17 | 3.18 | 1.72 |
| t7 | 352.9 | 6.85 | 81.8 | 87.4 | 3.16 | 3.17 | 1.72 |
| t8 | 351.9 | 6.85 | 83.0 | 88.5 | 3.18 | 3.20 | 1.72 |
| t9 | 351.9 | 6.85 | 82.9 | 88.5 | 3.14 | 3.17 | 1.72 |
| t10 | 351.9 | 6.85 | 83.0 | 88.6 | 3.07 | 3.11 | 1.73 |
| t11 | 350.9 | 6.85 | 84.0 | 89.6 | 3.06 | 3.11 | 1.72 |
| t12 | 350.9 | 6.85 | 84.0 | 89.6 | 2.98 | 3.07 | 1.73 |
| t13 | 349.9 | 6.85 | 84.9 | 90.5 | 2.89 | 3.00 | 1.72 |
| t14 | 349.9 | 6.85 | 85.0 | 90.6 | 3.03 | 3.16 | 1.74 |
| b0 | 629.5 | 99.47 | 531.6 | 638.4 | 49.95 | 74.18 | 52.67 |
| b1 | 542.7 | 57.73 | 295.2 | 348.4 | 29.57 | 36.04 | 30.00 |
| b2 | 470.3 | 31.28 | 171.0 | 197.2 | 19.49 | 20.50 | 16.14 |
| b3 | 387.2 | 18.19 | 138.4 | 149.8 | 8.91 | 10.17 | 9.91 |
| b4 | 350.6 | 16.62 | 112.4 | 124.7 | 5.33 | 6.27 | 5.69 |
| b5 | 345.6 | 11.58 | 94.3 | 101.4 | 3.53 | 4.05 | 3.08 |

The unary sources fit their waveforms within 1.8 % of the step and their areas within 3.5 ps. The small binary bits fit much worse (52.7 % for b0, 30.0 % for b1 and 16.1 % for b2): their currents follow the other switch's rising edge as well as their own (the failure notes on the skew of the binary cells), which one delay and two time constants do not hold. Their weight is small, and the model's spurs agree with the transistors' within the goal rows, but their timing in the model is a fit and not a description of the waveform.

## What the model leaves out

- Each cell's timing is measured with that cell switching alone. In the tone several cells switch at one edge (one unary source and up to six binary bits at a major transition, and several unary sources on a large step), and the charge that they share through com, vbc and vbl is not modelled. In the binary design this moved each bit's charge by 5 to 20 ps when the others switched the same way and 15 to 30 ps when the largest bit switched the other way.
- The fifteen unary sources share one imbalance slope and one difference of the time constants, because each switches alone only between 64k and 64(k + 1). A spread of the slope between unary sources is not measured.
- The imbalance term of a binary bit is measured next to codes 0 and 1023 only and taken as linear between.
- A unary turn-on is about 8 ps slower at tt one clock after a turn-off than in a run of turn-ons alone (438.0 ps of area against 430.3 ps, turn-offs 441.5 ps, model bench at tt). The record takes each kind once per source, so the model's difference tau_fall - tau_rise is their mean, 6.3 ps. In the tones every unary turn-on has a turn-off close by: the channel currents of the core in the 5.47 MHz and 28.9 MHz records give unary turn-ons of 437.9 and 439.1 ps and turn-offs of 441.6 and 441.4 ps (the model's steps deck run on the tone records, plain ngspice with the sign-off's settings at tt). The record of the first form, whose unary turn-ons all followed turn-ons, gave a difference of 10.6 ps, and the model's largest line at 28.9 MHz was then its second harmonic (bin 54, -67.8 dBc) against the transistors' third (bin 17, -72.3 dBc).
- Every cell's charge moves later when many unary sources switch at one edge, by 0.5 ps for one source to 6 ps for fifteen turning off and 9 to 14 ps turning on (a record of 1 to 15 sources switching together about midscale, the same deck and settings at tt). The model times each cell as if it switched alone, so this term is left out.
- Each output node has one capacitance, the mean of the node with every cell on and with every cell off, and one resistor.
- The model has no decoder, no noise, no supply or reference dependence, and no timing mismatch; `make yield` draws the unit currents only.
