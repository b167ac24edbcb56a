# Real-number model

The model (`model/tubsteer.sv`, module `tubsteer_model`) is real-number SystemVerilog for Icarus (`iverilog -g2012`). It stands for the whole DAC with its two output loads: clock and data words in, the voltages of outp and outn out. Every parameter is measured on the transistors at the corner by the model bench, and none is fitted to the tone.

## Equations

Bit k carries the current I_k. When the clock edge captures a new value of d_k, the bit's share s_k of its current on outp starts to move after the delay t_k and follows

    s_k(t) = s_new + (s_old - s_new) exp(-(t - t_edge - t_k) / tau)

with tau = tau_rise,k when the bit turns on and tau_fall,k when it turns off. outp carries I_k s_k and outn carries I_k (1 - s_k), so a bit steers its current without a common-mode glitch. The delay depends on the direction of the transition times the output imbalance at the edge,

    t_k = t0_k + c_k D v_edge,

where D is +1 when the bit's current moves to outp and -1 when it moves to outn, and v_edge is v(outn) - v(outp) at the clock edge. The bit line of a switch cell settles at a level that follows the output of the side that conducts, so at every transition it is recharged from the side that turns on, and the charge that this takes arrives late by an amount set by the imbalance of the two outputs.

Each output node is the load and the array's output conductance, which grows with the current on that side:

    C dv/dt = (V_avdd - v)/R - i(t) - g(t) (v - v_ref),    g(t) = sum_k g_k i_k(t) / I_k

with R and C the load resistor and capacitor measured at the corner and v_ref = V_avdd - 62.5 mV, the output level at which the currents are measured. The bit currents are evaluated in closed form, so the timing of a transition inside a step is exact, and the node equation is integrated in 10 ps steps with the current taken as linear over each step. Between the settling of the last transition and the next clock edge nothing moves, and the model waits for the edge. A tone record of 132 clocks takes about 4 s of CPU.

## Parameters

| Parameter | Per | Measured by |
|---|---|---|
| I_k | bit | DC operating point of bias, extracted array and switch cells with every gate on one side and both outputs held at v_ref, both sides averaged (`benches/model_currents.sp`) |
| g_k | bit | the same with the held output moved 62.5 mV either side of v_ref |
| R | | operating point of the whole DAC at code 0: drop across the outn load over the current of the ten switch cells on outn (`benches/model_steps.sp`) |
| C | | AC run of outn at 100 MHz in the same deck: a test current into outn, less the current into the switch cells, over v(outn) |
| t0_k, c_k, tau_rise,k, tau_fall,k | bit | transient of the whole DAC with a 0 V source in series with each output of each switch cell: each bit alone turns on and off from code 0, then off and on from code 1023 (`benches/model_steps.sp`) |
| polarity of I_k | bit | the side that gains the bit's current when d_k turns on, in the same transient |
| unit currents | unit | the DC run above, read from each of the 1023 array units (for `make yield`) |

The DC run switches device bypass off. With bypass on, as in the static circuit, a device that the solver skips keeps the current of its last evaluation, and the currents read from the devices were wrong by up to 35 nA in bit 9 at tt. That error alone made the model's DNL 0.018 LSB and INL 0.012 LSB with no mismatch at tt, against 0.006 on the transistors; without bypass the model reads 0.0061 and 0.0056, and the static bench 0.0061 and 0.0056 (`signoff sim signoff/tubsteer.toml static --corner tt --samples 0`). The currents are printed with ten digits.

The steps transient gives four transitions of each bit. For each the bench takes the bit's differential current (outp side less outn side) over the clock after the edge, normalised from 0 to 1, and its area of 1 - r, the charge that the transition moves late over the step. In the model that area is t_k + tau. The four areas give c_k, t0_k + tau_rise,k and t0_k + tau_fall,k by least squares, with the imbalance taken from the model's own static levels, and t0_k is then the one value that fits the four waveforms best in charge (the running integral of the difference), with every delay kept at zero or more and every time constant at 5 ps or more. The bench prints, for every bit, the rms of the area fit (ps), the rms charge residual (ps) and the rms of the waveform residual (% of the step).

The first form took each transition's delay and time constant from its area and its 50 % time, as for a single delayed exponential, and the bit's delay as the earliest of the four. The metered currents are not single exponentials: a spike of 1 to 2 uA from the switch gates at the switching instant, and a tail of about 5 % of the step with about 1 ns time constant from the bit line's recharge. The tail raises the area and leaves the 50 % time, so bit 5 read a delay of 72 ps (its turn-on from full scale) against about 265 ps for its neighbours, and the spike, 3.6 times bit 0's own step, put bit 0's 50 % time after its area, so its delay came out negative and was clipped to 0. The second form keeps every area and takes one delay per bit from the whole waveform, so neither can happen.

## Load

The load resistor is read from the operating point of the whole DAC at code 0, where outn carries the full-scale current of the ten switch cells through their meters, and the capacitor from an AC run of outn in the same deck. The capacitor takes only the current that does not enter the switch cells, so it is the load capacitor with its wiring. The switch cells add about 0.64 pF of their own to the node at tt (the AC run's whole-node figure, printed as c_node_pf). Each cell's share of it is in its own metered current. The model leaves the rest out, and changing C from 2.06 pF to 2.72 pF moved the model's SFDR at bins 7, 37 and 61 at tt by less than 0.01 dB. The DC run gives the resistor a second time, from the held outn level over the hold source's current (r_load_held_ohm), and the unit run of a mismatch sample takes its static figures with that value.

No constant of the circuit is typed into the model's parameters. The supply is the corner's (SIGNOFF_VDD). The 62.5 mV between the supply and v_ref is the level at which the DC run holds the outputs, so the model uses the currents at the level where they were measured. The 10 ps step of the node integration, the 1 ps grid and the 5 ps least time constant of the timing fit, and the clock period, first edge and data delay of the records are settings of the model and its benches, not of the circuit.

## Model bench

`benches/model.py` is one command bench of `signoff/tubsteer.toml`. It lists bias, array, switch cell, latch, input buffer and clock driver in its cells, writes its decks with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the array is the extracted layout and the other blocks are schematic, runs the two decks, writes `parameters.txt`, compiles the model and plays the specification's tone (bin 7 of the 128-clock record). It prints `model.sfdr_db`, measured by the same code as the tone bench, the load (r_load_ohm, c_load_pf), the static DNL and INL of the model's levels, and for every bit t0 (bitK_delay_ps), c_k times the full-scale imbalance R I_FS (bitK_imbalance_ps), both time constants and the three residuals of the timing fit. It fails on any failed simulation, unreadable record or missing parameter. The model reads its parameter file and stops on a missing or unknown name, on a time constant that is not positive, or on a delay that would turn negative over the output swing.

| Mode | Bench | Purpose |
|---|---|---|
| `python3 benches/model.py` | model | rows model_sfdr_tt, model_sfdr and bit_skew, goal model_sfdr_error_db |
| `python3 benches/model.py units` | model_units | the DC run alone, for the unit currents of a mismatch sample (`make yield`) |
| `python3 benches/model.py band`, `band_nocrr` | model_band, model_band_nocrr | the band tones and a 1024-clock record at 29.0 MHz, with the timing of the DAC with or without its CRR capacitors (`make band`) |

The same transient also records each cascode's channel current (its `id`, without the junction and overlap currents that the meters carry). For each bit the four lone transitions give, by the same least-squares fit as the timing, an on and an off area and a term in direction times imbalance, and the mean of the two areas is the bit's switching delay from the clock edge. The bench prints each bit's delay less bit 9's (bitK_skew_ps) and the largest of them (skew_ps, row bit_skew). The meters' areas are not used for this, because each cell's output-side junctions are charged by the bit's own output step, which reads as a delay of about 2 R C_drain, some 20 ps for bit 9 and half that for bit 8.

The planted fault `tests/faults/dp9_wire_load_unit_slip.patch` types the wire load on dp9 as 3.6 pF instead of 3.6 fF. The model bench measures bit 9 switching late from the transient, and the model's SFDR at tt falls to 41.2 dB, so the row model_sfdr_tt fails.

## Agreement

The model bench in the CI run of commit 6cc0281 (schematic blocks with the extracted array, no mismatch) read:

| Figure | tt | ss | ff |
|---|---|---|---|
| Model SFDR, 5.47 MHz (dB) | 69.56 | 69.46 | 69.44 |
| Transistor SFDR, 5.47 MHz (dB), tone bench, same run | 69.69 | 69.71 | 69.59 |
| Model DNL, no mismatch (LSB) | 0.0137 | 0.0082 | 0.0220 |
| Model INL, no mismatch (LSB) | 0.0143 | 0.0078 | 0.0212 |
| R (ohm) | 99.97 | 109.47 | 95.12 |
| C (pF) | 2.063 | 2.307 | 1.832 |
| Largest skew against bit 9, channel currents (ps) | 34.27 | 5.87 | 53.32 |

The timing of every bit at tt:

| Bit | t0 (ps) | c_k R I_FS (ps) | tau_rise (ps) | tau_fall (ps) | Area residual (ps) | Charge residual (ps) | Waveform residual (%) | Skew against bit 9 (ps) |
|---|---|---|---|---|---|---|---|---|
| 0 | 403.2 | 56.2 | 39.4 | 126.5 | 46.66 | 44.91 | 10.07 | -34.27 |
| 1 | 404.2 | 32.2 | 77.5 | 114.9 | 18.89 | 18.60 | 5.23 | -15.27 |
| 2 | 416.8 | 15.8 | 85.8 | 97.9 | 4.82 | 5.55 | 2.66 | -4.39 |
| 3 | 412.0 | 8.0 | 95.5 | 98.4 | 0.05 | 2.01 | 1.89 | -3.55 |
| 4 | 400.3 | 11.3 | 103.9 | 110.0 | 1.54 | 2.61 | 1.82 | -1.39 |
| 5 | 390.5 | 10.5 | 115.8 | 121.8 | 1.68 | 2.42 | 1.69 | 0.57 |
| 6 | 389.7 | 9.7 | 117.9 | 123.2 | 1.37 | 2.10 | 1.69 | 0.64 |
| 7 | 389.8 | 8.8 | 119.1 | 123.9 | 1.16 | 1.85 | 1.71 | -0.33 |
| 8 | 387.9 | 7.9 | 125.1 | 129.2 | 0.81 | 1.54 | 1.68 | -0.48 |
| 9 | 382.1 | 7.1 | 139.5 | 143.0 | 0.43 | 1.32 | 1.63 | 0.00 |


The goal model_sfdr_error_db (3 dB at tt) is met with 0.13 dB. Without mismatch the static bench reads DNL 0.0140, 0.0082 and 0.0227 LSB at tt, ss and ff (`signoff sim signoff/tubsteer.toml static --samples 0` on the sources of commit 4988c73), within 0.0007 LSB of the model's, so the model's static levels carry no offset of their own. Bits 0 to 2 carry the largest residuals in time because the spike from the switch gates is comparable to their own step. Across the band the model and the transistors are compared tone by tone in the band notes: the model reads up to 4.5 dB low at the highest tones, so its long records are the model's only.

## What the model leaves out

The model takes each bit's timing with that bit switching alone. In the tone many bits switch at the same edge. A regression of the charge error of every clock of the tone record on each bit's change, on the step size and on the step size times the distance from midscale shows the same code-dependent term in the transistors and in the model (-43 and -45 LSB ps per LSB of step), but the middle bits (3 to 7) of the transistors move their charge 20 to 40 ps later than the model's, relative to bit 9. That skew raises the transistors' third harmonic, so the first form of the model read 2 to 3 dB high (tone at tt and the model's tone record at tt, sources of commit 71ad421). A transient in which the bits switch together (the model's timing deck with the codes 0, 511, 512, 511, 1023, 0, 512, 511, run as a plain ngspice deck with the sign-off's settings at tt) shows every bit's charge 5 to 20 ps later than the model's when the other bits switch the same way, and 15 to 30 ps earlier when bit 9 switches the other way. A term per bit for the weight that switches with it in the same and in the opposite direction, measured in such a transient, is the next step. The model also has no noise, no supply or reference dependence and no disturbance of vbn or vbc shared between bits.
