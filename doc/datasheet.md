<!-- written by python/tubsteer/datasheet.py (make datasheet); edit that, not this file -->

# Tubsteer datasheet

Tubsteer is a 10-bit, 100 MS/s binary-weighted current-steering DAC in SKY130, the transmit DAC of an industrial powerline modem. Each bit steers its current between two cascoded outputs through a switch pair whose charge is removed and replaced by a small inverter and PMOS capacitor beside it (the charge-removal-replacement switch cell), so the node between the switches and the array stays quiet while the bit changes side. The bit currents come from 1023 identical NMOS units of 2.2 um by 18 um, drawn point-symmetric with a dummy ring, and the bias is a 32-unit replica of them fed by the reference current.

```
 iref ──► bias (32-unit replica, cascode bias) ──► vbn, vbc
                                                   │
 clk ──► clock driver ──► lclk, lclkb              ▼
                             │          array of 1023 + 32 units (extracted)
 d0..d9 ──► input buffers ──► latches ──► dp, dn ──► CRR switch cells ──► outp, outn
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
| iref | input, current | 0.831 V at 39.1 uA and tt, 0.802 to 0.858 V over the corners | reference current into the pin, 39.1 uA (32 unit currents); the pin is the drain of the replica, tied to vbn |
| clk | input | CMOS, 0 to dvdd | sample clock; the word is taken on the rising edge |
| d0 to d9 | input | CMOS, 0 to dvdd | offset-binary data word, d9 the MSB, setup 0.28 ns and hold -0.02 ns to the rising edge of clk |
| outp | output, current | avdd - 125 mV at full scale, 1.13 V or more (compliance) | sinks the current of the bits that are one |
| outn | output, current | avdd - 125 mV at full scale, 1.13 V or more (compliance) | sinks the current of the bits that are zero |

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

No sign-off run was given, so its rows read "not run".

Typ is the figure at tt, and min and max are the extremes over tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low), with the corner in parentheses. A row with mismatch samples, or with temperature and supply points, gives the worst of them at each corner, and a row with a one-sided limit gives only that side.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Resolution | | | 10 | | bits | | |
| Full-scale output current | iref 39.1 uA, all bits one | 1.2512 (ss) | 1.2515 | 1.2521 (ff) | mA | | extracted array, other blocks schematic |
| Differential nonlinearity, \|DNL\| | untrimmed, worst of mismatch samples 1 to 8 | not run | not run | not run | LSB | at most 0.8 LSB | extracted array, other blocks schematic |
| Integral nonlinearity, \|INL\| | untrimmed, endpoint line, worst of mismatch samples 1 to 8 | not run | not run | not run | LSB | at most 1 LSB | extracted array, other blocks schematic |
| Full-scale current error | iref 39.1 uA, -40 to 125 C and 1.62 to 1.98 V at each process corner, against 1.25 mA | not run | not run | not run | % | at least -2 and at most 2 % | extracted array, other blocks schematic |
| SFDR | 5.47 MHz full-scale tone (bin 7 of 128), 100 MS/s | not run | not run | not run | dB | at least 60 dB | extracted array, other blocks schematic |
| Settling time | midscale major transition, to 1 LSB, from the clock edge, 100 MS/s | not run | not run | not run | ns | at most 8 ns | extracted array, other blocks schematic |
| Glitch impulse | differential, midscale major transition | not run | not run | not run | pV*s | at most 5 pV*s | extracted array, other blocks schematic |
| Power, every supply and the reference | 5.47 MHz full-scale tone, 100 MS/s, tt only | not run | not run | not run | mW | at most 7 mW | extracted array, other blocks schematic |
| Power-up time | supplies and iref ramped from zero in 1 us, until vbn is within 0.2 mV | not run | not run | not run | us | at most 15 us | extracted array, other blocks schematic |
| Output noise | clock stopped, codes 0, 511 and 1023, 5 Hz to 50 MHz | 16.96 (ss) | 18.24 | 19.57 (ff) | uV rms | | estimate from .noise, extracted array, other blocks schematic |
| SNR of a full-scale sine | from the output noise above | 72.68 (ff) | 74.11 | 75.13 (ss) | dB | | estimate from .noise |

## Timing

The word on d0 to d9 is taken on the rising edge of clk and reaches the output after that same edge, with no clock of latency. The master latch of each bit is transparent while clk is low and the rise/fall-time latch while it is high.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Setup time, d to rising clk | clock 40 to 60 % high, worst of rising and falling d | | 0.1 | 0.28 (ss) | ns |
| Hold time, d after rising clk | same | | -0.06 | -0.02 (ff) | ns |
| Clock to switch gates | rising clk to the dp/dn crossing | 0.384 (ff) | 0.473 | 0.719 (ss) | ns |
| Latency at 100 MS/s | rising clk to 50 % of a full-scale step of v(outn) - v(outp), the later of the rising and falling steps | 0.584 (ff) | 0.693 | 0.957 (ss) | ns |
| Latency at 50 MS/s | same | 0.584 (ff) | 0.693 | 0.957 (ss) | ns |

Setup and hold are the smallest that still capture correctly, found by moving the data edge against the clock edge at the pins in 10 ps steps near the edge. The max column is the worst corner's, which the host must meet. A negative hold means that d may change up to that long before the edge and the old word is still taken. The whole-DAC benches change d 1 ns after the rising edge, so they leave 9 ns less the setup time at 100 MS/s.

| Corner | Clock high (%) | Setup (ns) | Hold (ns) | Clock to gate (ns) |
|---|---|---|---|---|
| tt | 40 | 0.10 | -0.06 | 0.473 |
| tt | 50 | 0.10 | -0.06 | 0.473 |
| tt | 60 | 0.10 | -0.06 | 0.473 |
| ss | 40 | 0.28 | -0.12 | 0.719 |
| ss | 50 | 0.28 | -0.12 | 0.719 |
| ss | 60 | 0.28 | -0.12 | 0.719 |
| ff | 40 | 0.04 | -0.02 | 0.384 |
| ff | 50 | 0.04 | -0.02 | 0.384 |
| ff | 60 | 0.04 | -0.02 | 0.384 |

## Power

avdd carries the full-scale current through the loads and the bias, so it hardly moves with the code or the rate. dvdd carries the latches, input buffers, clock driver and CRR inverters, and grows with the rate and the toggling of the bits. The reference column is iref times its supply voltage. With codes 0 and 1023 in turn every bit toggles at every clock, which is the most that the data can draw (a short whole-DAC record of 12 clocks, averaged over the last 8).

| Corner | Rate (MS/s) | Data | avdd (mW) | dvdd (mW) | Reference (mW) | Total (mW) |
|---|---|---|---|---|---|---|
| tt | 50 | codes 0 and 1023 in turn | 2.293 | 0.355 | 0.070 | 2.718 |
| tt | 100 | codes 0 and 1023 in turn | 2.293 | 0.711 | 0.070 | 3.074 |
| ss | 50 | codes 0 and 1023 in turn | 2.066 | 0.274 | 0.063 | 2.404 |
| ss | 100 | codes 0 and 1023 in turn | 2.066 | 0.548 | 0.063 | 2.678 |
| ff | 50 | codes 0 and 1023 in turn | 2.521 | 0.570 | 0.077 | 3.169 |
| ff | 100 | codes 0 and 1023 in turn | 2.521 | 1.055 | 0.077 | 3.654 |

## Output

Each output sinks current into the DAC, so its level is avdd less the drop on its load. The outputs are complementary and their currents add to full scale whatever the code, so the common mode holds near avdd - 62.5 mV with 100 ohm loads. The differential swing v(outn) - v(outp) runs from about -125 mV at code 0 to +125 mV at code 1023.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Output level at full scale | outp, code 1023, 100 ohm load | 1.483 (ss) | 1.675 | 1.861 (ff) | V |
| Common-mode level | mean of outp and outn | 1.552 (ss) | 1.737 | 1.92 (ff) | V |
| Compliance, lowest output level | current within 1 LSB of its value at the loaded level | 0.843 (ss) | 0.985 | 1.13 (ff) | V |
| Compliance, highest output level | same, upward, to the top of the sweep | 1.78 (ss) | 1.98 | 2.16 (ff) | V |

## Reference

The reference current flows into iref, through the replica of a 32-unit bit, and sets vbn, the gate voltage of every unit of the array, which is also the level of the pin. Full scale is set by the ratio of the array to the replica (1023 to 32, 31.97 nominally) and follows iref in proportion over the sweep below.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| iref pin voltage | iref 39.1 uA | 0.8021 (ff) | 0.8311 | 0.8579 (ss) | V |
| Full scale over iref | iref 39.1 uA | 32 (ss) | 32.01 | 32.02 (ff) | |

Full scale and the pin voltage against iref, a DC sweep of the fullscale bench at code 1023:

| iref (uA) | Full scale tt (mA) | iref pin tt (V) | Full scale ss (mA) | iref pin ss (V) | Full scale ff (mA) | iref pin ff (V) |
|---|---|---|---|---|---|---|
| 19.55 | 0.6263 | 0.7419 | 0.6261 | 0.7823 | 0.6267 | 0.6959 |
| 23.46 | 0.7514 | 0.7624 | 0.7511 | 0.7998 | 0.7518 | 0.7201 |
| 27.37 | 0.8764 | 0.7812 | 0.8761 | 0.8158 | 0.8769 | 0.7425 |
| 31.28 | 1.0015 | 0.7988 | 1.0012 | 0.8307 | 1.0019 | 0.7634 |
| 35.19 | 1.1265 | 0.8154 | 1.1262 | 0.8446 | 1.1270 | 0.7832 |
| 39.10 | 1.2515 | 0.8311 | 1.2512 | 0.8579 | 1.2521 | 0.8021 |
| 43.01 | 1.3765 | 0.8461 | 1.3762 | 0.8704 | 1.3771 | 0.8202 |
| 46.92 | 1.5016 | 0.8606 | 1.5011 | 0.8825 | 1.5022 | 0.8376 |
| 50.83 | 1.6266 | 0.8744 | 1.6261 | 0.8940 | 1.6272 | 0.8544 |
| 54.74 | 1.7516 | 0.8878 | 1.7511 | 0.9051 | 1.7523 | 0.8707 |
| 58.65 | 1.8766 | 0.9007 | 1.8761 | 0.9159 | 1.8773 | 0.8865 |

## SFDR against frequency

Full-scale tones of the tone bench's record (128 analysed clocks at 100 MS/s) across the transmit band, on the transistors with the extracted array, from the sources of commit 8360bfd (SFDR over the band, Tones at tt). The ideal held record of the same codes sets the quantization floor, with the sinc droop of the held output.

| Bin | Tone (MHz) | Ideal held record (dB) | SFDR tt (dB) |
|---|---|---|---|
| 7 | 5.47 | 70.2 | 64.96 |
| 15 | 11.72 | 70.6 | 60.44 |
| 23 | 17.97 | 71.1 | 60.01 |
| 31 | 24.22 | 69.7 | 57.81 |
| 37 | 28.91 | 69.4 | 59.97 |
| 45 | 35.16 | 68.5 | 62.36 |
| 53 | 41.41 | 67.5 | 64.33 |
| 61 | 47.66 | 66.5 | 66.18 |

The band notes hold no tones at ss.

SFDR falls below 60 dB at 24.22 MHz at tt (57.81 dB); 28.91 MHz at tt (59.97 dB). The specification's 60 dB row holds for the 5.47 MHz tone only, so no row is missed, but the DAC does not hold 60 dB across the band.

## Yield

The real-number model over 300 mismatch seeds at each corner, from the sources of 8360bfd (Yield over 300 mismatch seeds). Every figure is from the model, with unit currents from the extracted array.

| Corner | Figure | Limit | Worst of 300 seeds | Yield |
|---|---|---|---|---|
| tt | DNL | at most 0.8 LSB | 0.311 | 100.0 % |
| tt | INL | at most 1 LSB | 0.216 | 100.0 % |
| tt | SFDR | at least 60 dB | 65.650 | 100.0 % |
| ss | DNL | at most 0.8 LSB | 0.388 | 100.0 % |
| ss | INL | at most 1 LSB | 0.259 | 100.0 % |
| ss | SFDR | at least 60 dB | 64.580 | 100.0 % |
| ff | DNL | at most 0.8 LSB | 0.279 | 100.0 % |
| ff | INL | at most 1 LSB | 0.184 | 100.0 % |
| ff | SFDR | at least 60 dB | 64.708 | 100.0 % |

## Area

The drawn tubsteer_array measures 700.0 um by 170.0 um (0.1190 mm2), the bounding box of the layout that `make layout` draws: the unit array with its dummy ring, the bit-line trunks and the vss buses. The bias, switch cells, latches, input buffers and clock driver are not drawn, so the area of the whole DAC is not known.

## Curves

The spectrum, INL and DNL and midscale curves come from a sign-off run, and none was given.

SFDR and the largest error spur against the tone frequency (`make band`).

![band](plots/band.png)

DNL and INL over 300 seeds, model (`make yield`).

![yield](plots/yield.png)

Site map of the drawn array (`make layout-png`).

![array](array.png)

## Appendix A. Verification rows

The sign-off rows that check the design rather than describe the interface, each the worst at its corner. No sign-off run was given.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| whole DAC at 100 MS/s, largest error of a code sequence at 90% of the period, typical (function_tt) | at most 1 LSB | not run | - | - | extracted array, other blocks schematic | not run |
| whole DAC at 100 MS/s, largest error of a code sequence at 90% of the period (function) | at most 1 LSB | not run | not run | not run | extracted array, other blocks schematic | not run |
| SFDR at typical, the figure that the model is compared with (sfdr_tt) | at least 60 dB | not run | - | - | extracted array, other blocks schematic | not run |
| SFDR of the real-number model at typical, parameters from block benches at the same corner (model_sfdr_tt) | at least 60 dB | not run | - | - | model (parameters from the transistors) | not run |
| SFDR stretch (sfdr_66) | at least 66 dB | not run | not run | not run | extracted array, other blocks schematic | not run |
| SFDR of the real-number model at every corner (model_sfdr) | at least 60 dB | not run | not run | not run | model (parameters from the transistors) | not run |
| SFDR at typical of the same DAC with its CRR capacitors removed (sfdr_nocrr_tt) | printed | not run | - | - | extracted array, other blocks schematic | not run |
| off side of all 1023 units, 8 ns after turn-off (design review R4) (switch_off_current) | at most 0.25 LSB | not run | not run | not run | schematic | not run |
| dp/dn crossing as a share of dvdd (design review R7) (switch_gate_crossing) | at least 0.75 | not run | not run | not run | schematic | not run |
| codes 511 and 1023 as simulated against the superposition of the single bits, so the static rows may take their levels from it (static_additivity) | at most 0.05 LSB | not run | not run | not run | extracted array, other blocks schematic | not run |
| phase margin of the bias loop, Tian injection at the tie between iref and vbn (design review R11) (bias_phase_margin) | at least 60 deg | not run | not run | not run | extracted array, other blocks schematic | not run |
| unity-gain frequency of the bias loop over gm/(2 pi C) of the replica and the vbn node (design review R11) (bias_unity_gain) | at least 0.5 and at most 2 | not run | not run | not run | extracted array, other blocks schematic | not run |
| vbn back within 0.2 mV after the reference returns from 101 us off (design review R12) (bias_recovery) | at most 12 us | not run | not run | not run | extracted array, other blocks schematic | not run |
| full-scale output current 10 us after the reference is removed (design review R12) (bias_off_current_10us) | at most 90 uA | not run | not run | not run | extracted array, other blocks schematic | not run |
| full-scale output current 100 us after the reference is removed (design review R12) (bias_off_current_100us) | at most 4.5 uA | not run | not run | not run | extracted array, other blocks schematic | not run |

## Appendix B. Runs

| Figures | Run | Command |
|---|---|---|
| Sign-off rows, curves and tone power | not run | `signoff run signoff/tubsteer.toml` |
| Pins, timing, power by supply, output, reference, area | the sources of commit 844c92a | `make characterise` |
| SFDR against frequency | the sources of commit 8360bfd | `make band` |
| Yield | the sources of 8360bfd | `make yield` |
| Output noise | the sources of commit f451880 | `make noise` |

The interface characterisation, SFDR over the band, yield and output noise documents hold the methods and the full tables.

## Appendix C. Open items

Rows and parts not met or not built, from the pending list:

- `architecture_band_note`: the plan's "SFDR over the band" gives the first schematic's error spur at 5.47 MHz as about -70 dBc; on the extracted array it reads -65.0 dBc (band notes, tone at tt). The plan is not the project's to edit, so the figure there stands until the plan is revised.
