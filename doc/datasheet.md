<!-- written by python/tubsteer/datasheet.py (make datasheet); edit that, not this file -->

# Tubsteer datasheet

Tubsteer is a 10-bit, 100 MS/s binary-weighted current-steering DAC in SKY130, the transmit DAC of an industrial powerline modem. Each bit steers its current between two cascoded outputs through a switch pair whose charge is removed and replaced by a small inverter and PMOS capacitor beside it (the charge-removal-replacement switch cell). A bit-line cascode between each bit line and its switch pair holds the bit line still while the bit changes side, so its wire capacitance does not move with the output level. The bit currents come from 1023 identical NMOS units of 2.2 um by 18 um, drawn point-symmetric with a dummy ring, and the bias is a 32-unit replica of them fed by the reference current.

```
 iref ──► bias (32-unit replica, cascode bias) ──► vbn, vbl, vbc
                                                   │
 clk ──► clock driver ──► lclk, lclkb              ▼
                             │          array of 1023 + 32 units (extracted)
 d0..d9 ──► input buffers ──► latches ──► dp, dn ──► bit-line cascodes and CRR switch cells ──► outp, outn
                                                                            │
                                                           100 ohm to avdd, 2 pF
```

Every figure below is a simulation. The current-source array is its extracted layout (capacitance only) and every other block its schematic with junction areas and estimated wire loads, unless a row says model or estimate. Appendix B names the run behind each section.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 1.62 to 1.98 V | analog supply of the bias and the output loads |
| dvdd | supply | 1.62 to 1.98 V, equal to avdd | supply of the latches, input buffers, clock driver and CRR inverters |
| vss | ground | 0 V | common ground |
| iref | input, current | 0.832 V at 39.1 uA and tt, 0.803 to 0.859 V over the corners | reference current into the pin, 39.1 uA (32 unit currents); the pin is the drain of the replica, tied to vbn |
| clk | input | CMOS, 0 to dvdd | sample clock; the word is taken on the rising edge |
| d0 to d9 | input | CMOS, 0 to dvdd | offset-binary data word, d9 the MSB, setup 0.28 ns and hold -0.02 ns to the rising edge of clk |
| outp | output, current | avdd - 125 mV at full scale, 0.70 V or more (compliance) | sinks the current of the bits that are one |
| outn | output, current | avdd - 125 mV at full scale, 0.70 V or more (compliance) | sinks the current of the bits that are zero |

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|
| Supply avdd, dvdd | 1.62 | 1.8 | 1.98 | V | the specification's range |
| Junction temperature | -40 | 27 | 125 | C | the specification's range |
| Reference current iref |  | 39.1 |  | uA | fixed; full scale follows it (see Reference) |
| Load on each output |  | 100 ohm, 2 pF |  |  | res_generic_po to avdd, MIM capacitor to vss |
| Sample rate |  | 100 | 100 | MS/s | characterised at 50 and 100 MS/s |
| Clock duty cycle, high | 40 | 50 | 60 | % | the range of the setup and hold sweep; the whole-DAC benches run 50 % |
| Clock and data edges at the source |  | 150 |  | ps | 0 to 100 %, through 1 kohm |

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low).

## Electrical characteristics

The sign-off rows are from the CI run of commit 6cc0281 (.ci/run on a clean clone, 8 cores).
Typ is the figure at tt, and min and max are the extremes over tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low), with the corner in parentheses. A row with mismatch samples, or with temperature and supply points, gives the worst of them at each corner, and a row with a one-sided limit gives only that side.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Resolution | | | 10 | | bits | | |
| Full-scale output current | iref 39.1 uA, all bits one | 1.2498 (ss) | 1.2499 | 1.2502 (ff) | mA | | extracted array, other blocks schematic |
| Differential nonlinearity, \|DNL\| | untrimmed, worst of mismatch samples 1 to 8 |  | 0.2441 | 0.3027 (ss) | LSB | at most 0.8 LSB | extracted array, other blocks schematic |
| Integral nonlinearity, \|INL\| | untrimmed, endpoint line, worst of mismatch samples 1 to 8 |  | 0.158 | 0.1828 (ss) | LSB | at most 1 LSB | extracted array, other blocks schematic |
| Full-scale current error | iref 39.1 uA, -40 to 125 C and 1.62 to 1.98 V at each process corner, against 1.25 mA | -0.01861 (ss) | -0.01842 | 0.02235 (ff) | % | at least -2 and at most 2 % | extracted array, other blocks schematic |
| SFDR | 5.47 MHz full-scale tone (bin 7 of 128), 100 MS/s | 69.59 (ff) | 69.69 |  | dB | at least 60 dB | extracted array, other blocks schematic |
| Settling time | midscale major transition, to 1 LSB, from the clock edge, 100 MS/s |  | 1.005 | 1.313 (ss) | ns | at most 8 ns | extracted array, other blocks schematic |
| Glitch impulse | differential, midscale major transition |  | 0.6399 | 0.7754 (ss) | pV*s | at most 5 pV*s | extracted array, other blocks schematic |
| Power, every supply and the reference | 5.47 MHz full-scale tone, 100 MS/s, tt only |  | 2.778 | 2.778 (tt) | mW | at most 7 mW | extracted array, other blocks schematic |
| Power-up time | supplies and iref ramped from zero in 1 us, until vbn is within 0.2 mV |  | 11.03 | 12.45 (ff) | us | at most 15 us | extracted array, other blocks schematic |
| Output noise | clock stopped, codes 0, 511 and 1023, 5 Hz to 50 MHz | 16.94 (ss) | 18.1 | 19.39 (ff) | uV rms | | estimate from .noise, extracted array, other blocks schematic |
| SNR of a full-scale sine | from the output noise above | 72.74 (ff) | 74.13 | 75.13 (ss) | dB | | estimate from .noise |

## Timing

The word on d0 to d9 is taken on the rising edge of clk and reaches the output after that same edge, with no clock of latency. The master latch of each bit is transparent while clk is low and the rise/fall-time latch while it is high.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Setup time, d to rising clk | clock 40 to 60 % high, worst of rising and falling d | | 0.1 | 0.28 (ss) | ns |
| Hold time, d after rising clk | same | | -0.06 | -0.02 (ff) | ns |
| Clock to switch gates | rising clk to the dp/dn crossing | 0.385 (ff) | 0.473 | 0.72 (ss) | ns |
| Latency at 100 MS/s | rising clk to 50 % of a full-scale step of v(outn) - v(outp), the later of the rising and falling steps | 0.583 (ff) | 0.681 | 0.932 (ss) | ns |
| Latency at 50 MS/s | same | 0.583 (ff) | 0.681 | 0.932 (ss) | ns |

Setup and hold are the smallest that still capture correctly, found by moving the data edge against the clock edge at the pins in 10 ps steps near the edge. The max column is the worst corner's, which the host must meet. A negative hold means that d may change up to that long before the edge and the old word is still taken. The whole-DAC benches change d 1 ns after the rising edge, so they leave 9 ns less the setup time at 100 MS/s.

| Corner | Clock high (%) | Setup (ns) | Hold (ns) | Clock to gate (ns) |
|---|---|---|---|---|
| tt | 40 | 0.10 | -0.06 | 0.473 |
| tt | 50 | 0.10 | -0.06 | 0.473 |
| tt | 60 | 0.10 | -0.06 | 0.473 |
| ss | 40 | 0.28 | -0.12 | 0.720 |
| ss | 50 | 0.28 | -0.12 | 0.720 |
| ss | 60 | 0.28 | -0.12 | 0.720 |
| ff | 40 | 0.04 | -0.02 | 0.385 |
| ff | 50 | 0.04 | -0.02 | 0.385 |
| ff | 60 | 0.04 | -0.02 | 0.385 |

## Power

avdd carries the full-scale current through the loads and the bias, so it hardly moves with the code or the rate. dvdd carries the latches, input buffers, clock driver and CRR inverters, and grows with the rate and the toggling of the bits. The reference column is iref times its supply voltage. With codes 0 and 1023 in turn every bit toggles at every clock, which is the most that the data can draw (a short whole-DAC record of 12 clocks, averaged over the last 8), and the tone rows are the sign-off's tone bench over its 128 analysed clocks.

| Corner | Rate (MS/s) | Data | avdd (mW) | dvdd (mW) | Reference (mW) | Total (mW) |
|---|---|---|---|---|---|---|
| tt | 50 | codes 0 and 1023 in turn | 2.290 | 0.365 | 0.070 | 2.725 |
| tt | 100 | codes 0 and 1023 in turn | 2.290 | 0.730 | 0.070 | 3.090 |
| ss | 50 | codes 0 and 1023 in turn | 2.062 | 0.283 | 0.063 | 2.408 |
| ss | 100 | codes 0 and 1023 in turn | 2.062 | 0.565 | 0.063 | 2.690 |
| ff | 50 | codes 0 and 1023 in turn | 2.518 | 0.580 | 0.077 | 3.175 |
| ff | 100 | codes 0 and 1023 in turn | 2.518 | 1.076 | 0.077 | 3.672 |
| tt | 100 | 5.47 MHz full-scale tone | 2.290 | 0.418 | 0.070 | 2.778 |
| ss | 100 | 5.47 MHz full-scale tone | 2.062 | 0.324 | 0.063 | 2.449 |
| ff | 100 | 5.47 MHz full-scale tone | 2.518 | 0.647 | 0.077 | 3.242 |

## Output

Each output sinks current into the DAC, so its level is avdd less the drop on its load. The outputs are complementary and their currents add to full scale whatever the code, so the common mode holds near avdd - 62.5 mV with 100 ohm loads. The differential swing v(outn) - v(outp) runs from about -125 mV at code 0 to +125 mV at code 1023.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Output level at full scale | outp, code 1023, 100 ohm load | 1.483 (ss) | 1.675 | 1.861 (ff) | V |
| Common-mode level | mean of outp and outn | 1.552 (ss) | 1.738 | 1.921 (ff) | V |
| Compliance, lowest output level | current within 1 LSB of its value at the loaded level | 0.423 (ss) | 0.505 | 0.701 (ff) | V |
| Compliance, highest output level | same, upward, to the top of the sweep | 1.78 (ss) | 1.98 | 2.16 (ff) | V |

## Reference

The reference current flows into iref, through the replica of a 32-unit bit, and sets vbn, the gate voltage of every unit of the array, which is also the level of the pin. Full scale is set by the ratio of the array to the replica (1023 to 32, 31.97 nominally) and follows iref in proportion over the sweep below.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| iref pin voltage | iref 39.1 uA | 0.8029 (ff) | 0.8319 | 0.8585 (ss) | V |
| Full scale over iref | iref 39.1 uA | 31.96 (ss) | 31.97 | 31.97 (ff) | |

Full scale and the pin voltage against iref, a DC sweep of the fullscale bench at code 1023:

| iref (uA) | Full scale tt (mA) | iref pin tt (V) | Full scale ss (mA) | iref pin ss (V) | Full scale ff (mA) | iref pin ff (V) |
|---|---|---|---|---|---|---|
| 19.55 | 0.6250 | 0.7428 | 0.6249 | 0.7832 | 0.6253 | 0.6970 |
| 23.46 | 0.7500 | 0.7632 | 0.7499 | 0.8006 | 0.7503 | 0.7212 |
| 27.37 | 0.8750 | 0.7820 | 0.8749 | 0.8166 | 0.8753 | 0.7435 |
| 31.28 | 1.0000 | 0.7996 | 0.9999 | 0.8314 | 1.0002 | 0.7643 |
| 35.19 | 1.1249 | 0.8161 | 1.1248 | 0.8454 | 1.1252 | 0.7841 |
| 39.10 | 1.2499 | 0.8319 | 1.2498 | 0.8585 | 1.2502 | 0.8029 |
| 43.01 | 1.3749 | 0.8469 | 1.3748 | 0.8711 | 1.3752 | 0.8210 |
| 46.92 | 1.4999 | 0.8613 | 1.4998 | 0.8831 | 1.5002 | 0.8384 |
| 50.83 | 1.6249 | 0.8751 | 1.6247 | 0.8946 | 1.6251 | 0.8552 |
| 54.74 | 1.7498 | 0.8885 | 1.7497 | 0.9057 | 1.7501 | 0.8715 |
| 58.65 | 1.8748 | 0.9014 | 1.8747 | 0.9165 | 1.8751 | 0.8873 |

## SFDR against frequency

Full-scale tones of the tone bench's record (128 analysed clocks at 100 MS/s) across the transmit band, on the transistors with the extracted array, from the sources of commit 1ed4952 (SFDR over the band, Tones at tt and Tones at ss). The ideal held record of the same codes sets the quantization floor, with the sinc droop of the held output.

| Bin | Tone (MHz) | Ideal held record (dB) | SFDR tt (dB) | SFDR ss (dB) |
|---|---|---|---|---|
| 7 | 5.47 | 70.2 | 69.69 | 69.71 |
| 15 | 11.72 | 70.6 | 70.78 | 70.92 |
| 23 | 17.97 | 71.1 | 71.23 | 70.87 |
| 31 | 24.22 | 69.7 | 70.22 | 69.04 |
| 37 | 28.91 | 69.4 | 69.85 | 68.07 |
| 45 | 35.16 | 68.5 | 68.83 | 67.70 |
| 53 | 41.41 | 67.5 | 66.84 | 67.31 |
| 61 | 47.66 | 66.5 | 65.92 | 66.86 |

SFDR stays at 60 dB or more at every tone and corner above.

## Yield

The real-number model over 300 mismatch seeds at each corner, from the sources of 1ed4952 (Yield over 300 mismatch seeds). Every figure is from the model, with unit currents from the extracted array.

| Corner | Figure | Limit | Worst of 300 seeds | Yield |
|---|---|---|---|---|
| tt | DNL | at most 0.8 LSB | 0.341 | 100.0 % |
| tt | INL | at most 1 LSB | 0.224 | 100.0 % |
| tt | SFDR | at least 60 dB | 68.482 | 100.0 % |
| ss | DNL | at most 0.8 LSB | 0.393 | 100.0 % |
| ss | INL | at most 1 LSB | 0.260 | 100.0 % |
| ss | SFDR | at least 60 dB | 66.835 | 100.0 % |
| ff | DNL | at most 0.8 LSB | 0.294 | 100.0 % |
| ff | INL | at most 1 LSB | 0.193 | 100.0 % |
| ff | SFDR | at least 60 dB | 68.419 | 100.0 % |

## Area

The drawn tubsteer_array measures 700.0 um by 170.0 um (0.1190 mm2), the bounding box of the layout that `make layout` draws: the unit array with its dummy ring, the bit-line trunks and the vss buses. The bias, switch cells, latches, input buffers and clock driver are not drawn, so the area of the whole DAC is not known.

## Curves

Output spectrum of the tone bench at tt, extracted array, from the CI run of commit 6cc0281 (.ci/run on a clean clone, 8 cores) (SFDR 69.69 dB).

![spectrum](plots/spectrum.png)

INL and DNL of mismatch sample 1 at tt, extracted array, by superposition of the single bits, from the CI run of commit 6cc0281 (.ci/run on a clean clone, 8 cores) (\|INL\| 0.158 LSB, \|DNL\| 0.238 LSB).

![INL and DNL](plots/inl_dnl.png)

Midscale major transition at tt, extracted array, from the CI run of commit 6cc0281 (.ci/run on a clean clone, 8 cores).

![midscale](plots/midscale.png)

SFDR and the largest error spur against the tone frequency (`make band`).

![band](plots/band.png)

DNL and INL over 300 seeds, model (`make yield`).

![yield](plots/yield.png)

Site map of the drawn array (`make layout-png`).

![array](array.png)

## Appendix A. Verification rows

The sign-off rows that check the design rather than describe the interface, each the worst at its corner, from the CI run of commit 6cc0281 (.ci/run on a clean clone, 8 cores).

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| whole DAC at 100 MS/s, largest error of a code sequence at 90% of the period, typical (function_tt) | at most 1 LSB | 0.01188 | - | - | extracted array, other blocks schematic | met |
| whole DAC at 100 MS/s, largest error of a code sequence at 90% of the period (function) | at most 1 LSB | 0.01188 | 0.02805 | 0.01932 | extracted array, other blocks schematic | met |
| SFDR at typical, the figure that the model is compared with (sfdr_tt) | at least 60 dB | 69.69 | - | - | extracted array, other blocks schematic | met |
| SFDR of the real-number model at typical, parameters from block benches at the same corner (model_sfdr_tt) | at least 60 dB | 69.56 | - | - | model (parameters from the transistors) | met |
| SFDR stretch (sfdr_66) | at least 66 dB | 69.69 | 69.71 | 69.59 | extracted array, other blocks schematic | stretch, met |
| SFDR of the real-number model at every corner (model_sfdr) | at least 60 dB | 69.56 | 69.46 | 69.44 | model (parameters from the transistors) | stretch, met |
| SFDR at typical of the same DAC with its CRR capacitors removed (sfdr_nocrr_tt) | printed | 69.87 | - | - | extracted array, other blocks schematic | printed |
| off side of all 1023 units, 8 ns after turn-off (design review R4) (switch_off_current) | at most 0.25 LSB | 0.0005207 | 9.837e-05 | 0.001106 | schematic | met |
| SFDR of a full-scale tone at 28.9 MHz (37 cycles in 128 samples) at 100 MS/s, the edge of the transmit band (sfdr_band_edge) | at least 60 dB | 69.85 | - | - | schematic | met |
| the CRR inverter's falling output (charge replacement) against the switch's turn-on, 50 % points, bit 9 (crr_replace_lead) | at least 0 ps | 30.46 | 37.21 | 25.87 | schematic | met |
| the CRR inverter's rising output (lift) after the switch's turn-off, 50 % points, bit 9 (crr_lift_lag) | at least 0 ps | 418.5 | 589.1 | 357.6 | schematic | met |
| smallest vds less vdsat over every array unit, bit-line cascode, output cascode and saturated bias device, code 1023 with the outputs at their full-scale low level (headroom) | at least 50 mV | 109.3 | 99.52 | 90.14 | schematic | met |
| largest code-independent skew of a bit against bit 9, from the cascodes' channel currents in the model bench's step record (bit_skew) | at most 5 ps | 34.27 | 5.87 | 53.32 | model (parameters from the transistors) | missed at tt, ss, ff |
| capacitance of node com per unit current at 1 GHz, largest over smallest less one, bits 3 to 9 (com_capacitance_spread) | at most 0.3 | 0.0693 | 0.0749 | 0.0716 | schematic | met |
| dp/dn crossing as a share of dvdd (design review R7) (switch_gate_crossing) | at least 0.75 | 0.9487 | 0.984 | 0.9217 | schematic | met |
| codes 511 and 1023 as simulated against the superposition of the single bits, so the static rows may take their levels from it (static_additivity) | at most 0.05 LSB | 0.001953 | 0.001893 | 0.002472 | extracted array, other blocks schematic | met |
| phase margin of the bias loop, Tian injection at the tie between iref and vbn (design review R11) (bias_phase_margin) | at least 60 deg | 86.47 | 85.62 | 86.86 | extracted array, other blocks schematic | met |
| unity-gain frequency of the bias loop over gm/(2 pi C) of the replica and the vbn node (design review R11) (bias_unity_gain) | at least 0.5 and at most 2 | 0.9531 | 0.9389 | 0.9592 | extracted array, other blocks schematic | met |
| vbn back within 0.2 mV after the reference returns from 101 us off (design review R12) (bias_recovery) | at most 12 us | 8.565 | 7.281 | 10.17 | extracted array, other blocks schematic | met |
| full-scale output current 10 us after the reference is removed (design review R12) (bias_off_current_10us) | at most 90 uA | 38.47 | 31.95 | 48.27 | extracted array, other blocks schematic | met |
| full-scale output current 100 us after the reference is removed (design review R12) (bias_off_current_100us) | at most 4.5 uA | 2.732 | 2.291 | 3.486 | extracted array, other blocks schematic | met |

Goals of the specification, from the same run:

| Goal | Value | Bound | Status |
|---|---|---|---|
| model_sfdr_error_db = abs(spec.model_sfdr_tt - spec.sfdr_tt) | 0.13 | at most 3 | met |
| crr_gain_db = spec.sfdr_tt - spec.sfdr_nocrr_tt | -0.18 | printed | printed |

## Appendix B. Runs

| Figures | Run | Command |
|---|---|---|
| Sign-off rows, curves and tone power | the CI run of commit 6cc0281 (.ci/run on a clean clone, 8 cores) | `signoff run signoff/tubsteer.toml` |
| Pins, timing, power by supply, output, reference, area | the sources of commit 4988c73 | `make characterise` |
| SFDR against frequency | the sources of commit 1ed4952 | `make band` |
| Yield | the sources of 1ed4952 | `make yield` |
| Output noise | the sources of commit 1ed4952 | `make noise` |

The interface characterisation, SFDR over the band, yield and output noise documents hold the methods and the full tables.

## Appendix C. Open items

Rows and parts not met or not built, from the pending list:

- `tubsteer:spec:bit_skew`: bits 3 to 9 are within 3.6, 2.9 and 5.0 ps of bit 9 at tt, ss and ff, but bits 0 to 2, whose switches, CRR inverters and capacitors sit at the kit minimum width, reach 34.3, 5.9 and 53.3 ps at tt, ss and ff (bit 0 at tt and ff, bit 1 at ss). Three attempts are recorded in doc/failures.md; a one-LSB bit 50 ps early moves 0.01 pV s.
- `crr_gain_band`: the CRR capacitors change the error spur at 24.2 and 28.9 MHz by -2.6 and -2.3 dB at tt and -1.3 dB at both tones at ss (make band on the sources of commit 1ed4952), where a positive gain was expected; they hold the off-side current at 0.0011 LSB against 1.66 LSB without them. One attempt (the skewed CRR inverters) is recorded in doc/failures.md.
- `model_band_agreement`: the model reads within 3 dB of the transistors at 12 of the 16 band tones at tt (8 bins, with and without the CRR capacitors), and 3.1 to 4.5 dB low at 18.0 MHz (both), 41.4 and 47.7 MHz (make band on the sources of commit 1ed4952), so its 1024-clock records and yield SFDR are marked as the model's only. Recorded in doc/failures.md.

Rows missed in the sign-off run: bit_skew.
