<!-- written by python/tubsteer/datasheet.py (make datasheet); edit that, not this file -->

# Tubsteer datasheet

Tubsteer is a 10-bit, 100 MS/s current-steering DAC in SKY130, the transmit DAC of an industrial powerline modem. The four MSBs drive fifteen unary sources of 64 units through a thermometer decoder, and the six LSBs drive binary sources of 1 to 32 units. Every source steers its current between two cascoded outputs through the same switch pair, whose charge is removed and replaced by a small inverter and PMOS capacitor beside it (the charge-removal-replacement switch cell). The 1023 units of the array and the 32 of the bias replica are identical NMOS devices of 2.2 um by 18 um, and a five-pin trim sets full scale through the current into the replica.

```
 d9..d0, rst_n ──► decoder (registers) ──► t14..t0, b5..b0 ──► input buffers ──► latches ──► CRR switch cells ──► outp, outn
 clk ──────────────┴──► clock driver ──► latches                                               ▲
 iref ──► trim (trim4..trim0) ──► bias (32-unit replica) ──► vbn, vbl, vbc ──► array of 1023 + 32 units
```

Every figure below is a simulation, and each names its run and what was simulated (model, schematic or extracted layout).

## Status of the blocks

| Block | Form | Simulated as |
|---|---|---|
| tubsteer_trim | hand-written SPICE, not drawn | schematic with junction areas and estimated wire loads |
| tubsteer_bias | hand-written SPICE, not drawn | schematic with junction areas and estimated wire loads |
| tubsteer_array | drawn by a klayout.db script | its layout extracted, capacitance only |
| tubsteer_switch | hand-written SPICE, not drawn | schematic with junction areas and estimated wire loads |
| tubsteer_latch | hand-written SPICE, not drawn | schematic with junction areas and estimated wire loads |
| tubsteer_input_buffer | hand-written SPICE, not drawn | schematic with junction areas and estimated wire loads |
| tubsteer_clock_driver | hand-written SPICE, not drawn | schematic with junction areas and estimated wire loads |
| tubsteer_decoupling | hand-written SPICE, not drawn | schematic with junction areas and estimated wire loads |
| tubsteer_decoder | synthesisable SystemVerilog, synthesised, placed and routed by the stock OpenROAD flow (sky130hd) | the routed layout extracted with its cells, capacitance only |
| tubsteer_core, tubsteer | hand-written SPICE levels above the blocks | their estimated wire loads |

## Pins

| Pin | Direction | Level | Input capacitance | Function |
|---|---|---|---|---|
| avdd | supply | 1.62 to 1.98 V | - | bias, trim and the output cascodes; the output loads return to it |
| dvdd | supply | 1.62 to 1.98 V, equal to avdd | - | decoder, input buffers, latches, clock driver and CRR inverters |
| vss | ground | 0 V | - | common ground |
| iref | input, current | about 0.83 V at 39.1 uA (vbn) | - | reference current into the pin, 39.1 uA nominal |
| clk | input | CMOS, 0 to dvdd | 9.39 fF at tt, 9.32 (ss) to 9.49 (ff) (core's clock driver; the decoder's clock tree not included) | sample clock; the word is registered on its rising edge |
| d0 to d9 | input | CMOS, 0 to dvdd | not measured | offset-binary data word, d9 the MSB |
| rst_n | input | CMOS, 0 to dvdd | not measured | asynchronous reset, active low: the output goes to code 512 while clk runs |
| trim4 to trim0 | input, static | CMOS, 0 to avdd | not measured | full-scale trim, two's complement, trim4 the sign |
| outp | output, current | avdd less the load drop | - | sinks the current of the sources that are on |
| outn | output, current | avdd less the load drop | - | sinks the current of the sources that are off |

Input capacitance is the imaginary part of the pin's admittance over 2 pi f, the larger of 10 and 100 MHz, from the AC bench at code 512 of the run named under Electrical characteristics. The AC benches hold the core without the decoder and the trim, so the capacitance of d0 to d9, rst_n and the trim pins is not measured (the latch inputs of the core read 1.22 and 1.51 fF at tt).

## Absolute maximum ratings

| Parameter | Min | Max | Unit | Basis |
|---|---|---|---|---|
| avdd, dvdd to vss | 0 | 1.98 | V | the top of the range simulated; the kit's 1.8 V devices, no stress run beyond it |
| Any input pin | 0 | supply | V | every input drives a gate of a 1.8 V device with no protection |
| iref current | 0 | 43.0 | uA | 10 % above nominal, the highest that the trim search ran |
| Junction temperature | -40 | 125 | C | the specification's range |

The IP has no pads and no ESD structures. Nothing beyond these ranges was simulated, so they are the ratings.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit | Notes |
|---|---|---|---|---|---|
| Supply avdd, dvdd | 1.62 | 1.8 | 1.98 | V | the specification's range, avdd and dvdd equal |
| Junction temperature | -40 | 27 | 125 | C | the specification's range |
| Reference current iref | 35.2 | 39.1 | 43.0 | uA | the range that the trim search covers (10 % low and high) |
| Load on each output |  | 100 ohm, 2 pF |  |  | res_generic_po to avdd, MIM capacitor to vss |
| Sample rate |  | 100 | 100 | MS/s |  |
| Clock duty cycle, high | 45 | 50 | 55 | % | the whole-DAC benches run 50 %, and 45 % at ss |
| Clock and data edges at the source |  | 150 |  | ps | 0 to 100 %, through 1 kohm |

The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low).

## Electrical characteristics

Every figure is from the CI run of commit 1a62891 (clean clone, empty HOME, exit 0).
Typ is the figure at tt, and min and max are the extremes over tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low), with the corner in parentheses. A row with mismatch samples, or with temperature and supply points, gives all of them. The trim is at code 0 unless a row says otherwise.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Resolution | | | 10 | | bits | | |
| Full-scale current error | iref 39.1 uA, -40 to 125 C and 1.62 to 1.98 V at each process corner, against 1.25 mA | -0.03522 (ss) | -0.03202 | 0.02798 (ff) | % | at least -2 and at most 2 % | transistors: trim, bias, array extracted, switch cells |
| Differential nonlinearity, \|DNL\| | untrimmed, mismatch samples 1 to 8 | 0.04028 (ff) | 0.1114 | 0.1381 (ss) | LSB | at most 0.8 LSB | transistors: bias, array extracted, switch cells, gates from the rails |
| Integral nonlinearity, \|INL\| | untrimmed, endpoint line, mismatch samples 1 to 8 | 0.07785 (ff) | 0.1713 | 0.2184 (ss) | LSB | at most 1 LSB | transistors: bias, array extracted, switch cells, gates from the rails |
| SFDR | 5.47 MHz full-scale tone (bin 7 of 128), 100 MS/s | 70.16 (ss) | 70.28 | 70.33 (ff) | dB | at least 60 dB | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources |
| SFDR on a packaged supply | the same tone at tt, 2 nH and 0.1 ohm on avdd, dvdd and vss | 70.27 (tt) | 70.27 | 70.27 (tt) | dB | at least 60 dB | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, packaged supplies |
| Settling time | midscale major transition, to 1 LSB, from the launching edge | 1.215 (ff) | 1.42 | 1.696 (ss) | ns | at most 8 ns | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic |
| Glitch impulse | differential, midscale major transition | 1.067 (ff) | 1.275 | 1.493 (ss) | pV*s | at most 5 pV*s | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic |
| Common-mode excursion | (outp + outn) / 2, midscale major transition | 1.158 (ff) | 1.536 | 2.196 (ss) | mV | printed | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic |
| Power, tone | every supply and the reference, 5.47 MHz full-scale tone, 100 MS/s, decoder not included | 2.517 (ss) | 2.861 | 3.382 (ff) | mW | printed | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources |
| Power, worst data | every supply and the reference, every source and decoder register toggling each clock, 100 MS/s | 3.203 (ss) | 3.746 | 4.633 (ff) | mW | printed | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic |
| PSRR, avdd | to v(outn) - v(outp), worst of 1, 10 and 50 MHz, code 512 | 72.25 (ff) | 73 | 73 (tt) | dB | printed | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 |
| PSRR, avdd | same, code 1023 | 44.98 (ff) | 45.5 | 45.5 (tt) | dB | printed | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 1023 |
| PSRR, dvdd | to v(outn) - v(outp), worst of 1, 10 and 50 MHz, code 512 | 53.5 (ss) | 54.59 | 55.16 (ff) | dB | printed | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 |
| PSRR, dvdd | same, code 1023 | 43.91 (ff) | 43.97 | 46.02 (ss) | dB | printed | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 1023 |
| Output impedance, outp | 1 MHz, code 512, the load taken out | 312.4 (ss) | 326.3 | 334.4 (ff) | kohm | printed | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 |
| Output impedance, outp | 1 MHz, code 1023 | 220.2 (ss) | 227.8 | 227.8 (tt) | kohm | printed | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 1023 |
| Output impedance, outn | 1 MHz, code 1023 | 387.3 (ss) | 416.5 | 451.8 (ff) | kohm | printed | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 1023 |
| Power-up time | supplies and iref ramped from zero in 1 us, until vbn is within 0.2 mV | 10.39 (ss) | 11.8 | 13.43 (ff) | us | at most 15 us | transistors: trim, bias and array extracted |
| SNR with quantization | 5.47 MHz tone record, first Nyquist zone, harmonics 2 to 9 left out | 62.48 (ss) | 62.63 | 62.63 (tt) | dB | | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources; devices are silent in a transient run, so no thermal noise |
| SINAD | same, harmonics included | 61.94 (ss) | 62.06 | 62.06 (tt) | dB | | same |
| SNR of an ideal 10-bit converter | quantization alone | | 61.96 | | dB | | 6.02 N + 1.76 |

The thermal-noise estimate of the output (.noise, clock stopped) has not been run on the segmented core, so no thermal SNR is given here.

## Timing

The host's word on d9 to d0 is registered by the decoder on the rising edge of clk. The decoder's 21 outputs change within about 1 ns and the analog master latches take them on the falling edge, half a period later, so the output moves after the falling edge that follows the registering edge.

```
clk      ___/‾‾‾‾‾‾‾‾\________/‾‾‾‾‾‾‾‾\________/‾‾‾‾‾‾‾‾\____
d        ==X  word N  X  word N+1  X======================
              ^ registered          
t, b     =====X decoded N            X decoded N+1 =======
                      v launched (falling edge)
outp/outn ============X  code N  ==================X code N+1
            |<-------- latency ------->|

rst_n    ‾‾‾‾‾‾‾\__________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
t, b     ========X code 512 (asynchronous) X decoded at the first rising edge after release
outp/outn =============X code 512 from the next falling edge, clk running
```

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| d and rst_n change after rising clk | the window the routed decoder was timed for, 5 % derate | 0.5 | | 1.5 | ns | static timing of the routed decoder (OpenROAD, sky130hd Liberty) |
| Worst setup slack, all paths | slow and fast Liberty with that window | 1.54 (slow) | | | ns | same |
| Worst hold slack, all paths | same | 0.118 (slow) | | | ns | same |
| Latency | host's rising edge to the midpoint of the 511 to 512 transition | 5.41 (ff) | 5.5 | 5.73 (ss) | ns | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic |
| Reset | rst_n low with clk running | | | 1 | clock periods | the output shows code 512 from the first falling edge after rst_n falls |

The host's word was timed only inside that window, so it is the interface's requirement and not the decoder's least setup and hold, which were not characterised.

The rise/fall-time latches hold their power-up state until clk has run, so clk must run for at least one period while rst_n is low: the output is then at code 512. With clk stopped the output can sit at any code up to full scale.

## Full-scale trim

Five pins set full scale in steps of about 1 % from about -13 % to +15 %, in two's complement with trim4 the sign. The trim scales the current into the bias replica, never the array, so matching and linearity do not move with it. It can correct the host's reference current or hold the output swing against the load resistor.

| Code | trim4 to trim0 | Full scale (mA) | Change from code 0 (%) |
|---|---|---|---|
| -16 | 10000 | 1.0822 | -13.41 |
| -15 | 10001 | 1.0914 | -12.68 |
| -14 | 10010 | 1.1006 | -11.94 |
| -13 | 10011 | 1.1101 | -11.18 |
| -12 | 10100 | 1.1197 | -10.41 |
| -11 | 10101 | 1.1295 | -9.63 |
| -10 | 10110 | 1.1394 | -8.84 |
| -9 | 10111 | 1.1495 | -8.03 |
| -8 | 11000 | 1.1599 | -7.20 |
| -7 | 11001 | 1.1704 | -6.36 |
| -6 | 11010 | 1.1811 | -5.50 |
| -5 | 11011 | 1.1920 | -4.63 |
| -4 | 11100 | 1.2031 | -3.74 |
| -3 | 11101 | 1.2144 | -2.83 |
| -2 | 11110 | 1.2260 | -1.91 |
| -1 | 11111 | 1.2377 | -0.97 |
| +0 | 00000 | 1.2499 | +0.00 |
| +1 | 00001 | 1.2607 | +0.87 |
| +2 | 00010 | 1.2717 | +1.75 |
| +3 | 00011 | 1.2829 | +2.65 |
| +4 | 00100 | 1.2944 | +3.56 |
| +5 | 00101 | 1.3060 | +4.49 |
| +6 | 00110 | 1.3178 | +5.44 |
| +7 | 00111 | 1.3299 | +6.41 |
| +8 | 01000 | 1.3422 | +7.39 |
| +9 | 01001 | 1.3547 | +8.39 |
| +10 | 01010 | 1.3675 | +9.41 |
| +11 | 01011 | 1.3805 | +10.45 |
| +12 | 01100 | 1.3938 | +11.51 |
| +13 | 01101 | 1.4073 | +12.60 |
| +14 | 01110 | 1.4211 | +13.70 |
| +15 | 01111 | 1.4352 | +14.83 |

At tt, iref 39.1 uA, from the CI run of commit 1a62891 (clean clone, empty HOME, exit 0) (trim bench, transistors: trim, bias, array extracted, switch cells).

| Parameter | Conditions | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|---|
| Residual after the trim search | iref 10 % high and 10 % low, in steps | 0.26 (ff) | 0.337 | 0.444 (ss) | steps | at most 0.5 steps |
| Smallest step | over the 31 steps | 0.81 (ff) | 0.841 | 0.865 (ss) | % | at least 0.7 % |
| Largest step | over the 31 steps | 0.961 (ff) | 0.995 | 1.01 (ss) | % | at most 1.3 % |
| Bias settling after a trim change | code -16 to +15 and back, vbn within 0.2 mV | 3.99 (ss) | 5.33 | 6.75 (ff) | us | at most 15 us |
| Headroom at the top trim code | code +15, smallest vds less vdsat, code 1023 | 92.8 (ss) | - | 92.8 (ss) | mV | at least 50 mV |

## Supplies and power-up

The IP carries its own decoupling between avdd and vss and between dvdd and vss. The supply bench puts 2 nH and 0.1 ohm in series with each of avdd, dvdd and vss and plays the specification's tone. The 5.47 MHz tone at tt reads 70.27 dB with the package against 70.28 dB on ideal supplies.

Power-up order: raise avdd and dvdd together, then let iref flow; hold rst_n low and run clk for at least one period, then release rst_n. vbn settles within the power-up time given above. Before clk runs, the output is undefined and may sit anywhere between codes 0 and 1023.

## SFDR against frequency

Full-scale tones of the tone bench's record (128 analysed clocks at 100 MS/s) across the transmit band, on the transistors with the extracted array and the latch inputs from sources, from the sources of commit acbbe96 (SFDR over the band, Tones at tt and Tones at ss and Tones at ff). The ideal held record of the same codes sets the quantization floor, with the sinc droop of the held output.

| Bin | Tone (MHz) | Ideal held record (dB) | SFDR tt (dB) | SFDR ss (dB) | SFDR ff (dB) |
|---|---|---|---|---|---|
| 7 | 5.47 | 70.2 | 70.28 | 70.16 | 70.33 |
| 15 | 11.72 | 70.6 | 70.37 | 70.32 | 70.21 |
| 23 | 17.97 | 71.1 | 71.24 | 71.12 | 71.14 |
| 31 | 24.22 | 69.7 | 69.89 | 69.80 | 69.94 |
| 37 | 28.91 | 69.4 | 69.66 | 69.40 | 69.72 |
| 45 | 35.16 | 68.5 | 68.64 | 68.12 | 68.58 |
| 53 | 41.41 | 67.5 | 67.48 | 67.36 | 67.68 |
| 61 | 47.66 | 66.5 | 66.65 | 66.58 | 66.61 |

SFDR stays at 60 dB or more at every tone and corner above.

## Curves

Output spectrum of the tone bench at tt (transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources), from the CI run of commit 1a62891 (clean clone, empty HOME, exit 0) (SFDR 70.28 dB).

![spectrum](plots/spectrum.png)

INL and DNL of mismatch sample 1 at tt, by superposition of the single sources (transistors: bias, array extracted, switch cells, gates from the rails), from the CI run of commit 1a62891 (clean clone, empty HOME, exit 0) (\|INL\| 0.144 LSB, \|DNL\| 0.059 LSB).

![INL and DNL](plots/inl_dnl.png)

Midscale major transition at tt (transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic), from the CI run of commit 1a62891 (clean clone, empty HOME, exit 0).

![midscale](plots/midscale.png)

Reset with clk running at tt (transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic), from the CI run of commit 1a62891 (clean clone, empty HOME, exit 0) (worst error against code 512 0.004 LSB).

![reset](plots/reset.png)

Site map of the drawn array (`make layout-png`).

![array](array.png)

## Appendix A. Verification rows

The sign-off rows that check the design rather than describe the interface, each the worst at its corner, from the CI run of commit 1a62891 (clean clone, empty HOME, exit 0).

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| whole DAC at 100 MS/s, largest error of a code sequence at 90% of the period, typical (function_tt) | at most 1 LSB | 0.01155 | - | - | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| whole DAC at 100 MS/s, largest error of a code sequence at 90% of the period (function) | at most 1 LSB | 0.01155 | 0.01677 | 0.01053 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| SFDR, 5.47 MHz full-scale tone (7 cycles in 128 samples) at 100 MS/s (sfdr) | at least 60 dB | 70.28 | 70.16 | 70.33 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | met |
| SFDR at typical, the figure that the model is compared with (sfdr_tt) | at least 60 dB | 70.28 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | met |
| midscale major-transition settling to 1 LSB, from the clock edge (settling) | at most 8 ns | 1.42 | 1.696 | 1.215 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| differential midscale glitch (glitch) | at most 5 pV*s | 1.275 | 1.493 | 1.067 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| power from every supply and the reference, tone at 100 MS/s, typical (power) | at most 7 mW | 2.861 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | met |
| \|DNL\|, worst of eight fixed mismatch seeds, extracted array (dnl) | at most 0.8 LSB | 0.1114 | 0.1381 | 0.08857 | transistors: bias, array extracted, switch cells, gates from the rails | met |
| \|INL\|, worst of eight fixed mismatch seeds, extracted array (inl) | at most 1 LSB | 0.1713 | 0.2184 | 0.1404 | transistors: bias, array extracted, switch cells, gates from the rails | met |
| full-scale current against 1.25 mA at a fixed reference current, over temperature and supply (fullscale) | at least -2 and at most 2 % | -0.03202 | -0.03522 | 0.02798 | transistors: trim, bias, array extracted, switch cells | met |
| SFDR of the real-number model at typical, parameters from block benches at the same corner (model_sfdr_tt) | at least 60 dB | 70.03 | - | - | model, with its parameters from transistor benches at the corner (array extracted) | met |
| SFDR stretch (sfdr_66) | at least 66 dB | 70.28 | 70.16 | 70.33 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | stretch, met |
| SFDR of the real-number model at every corner (model_sfdr) | at least 60 dB | 70.03 | 70.04 | 70.01 | model, with its parameters from transistor benches at the corner (array extracted) | stretch, met |
| SFDR at typical of the same DAC with its CRR capacitors removed (sfdr_nocrr_tt) | printed | 66.55 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | printed |
| off side of all 1023 units, 8 ns after turn-off (design review R4) (switch_off_current) | at most 0.25 LSB | 0.000312 | 2.281e-05 | 0.0018 | transistors: one switch cell, schematic | met |
| SFDR of the 5.47 MHz full-scale tone with 2 nH and 0.1 ohm between each board supply (avdd, dvdd, ground) and its pin, printed beside the ideal-supply tone (design review R31) (supply_sfdr) | at least 60 dB | 70.27 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, packaged supplies | met |
| avdd to v(outn) - v(outp) at code 512, the worst of 1, 10 and 50 MHz, ideal supplies with the loads on avdd (design review R31) (psrr_avdd_midscale) | printed | 73 | 72.27 | 72.25 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 | printed |
| dvdd to v(outn) - v(outp) at code 512, the worst of 1, 10 and 50 MHz, ideal supplies with the loads on avdd (design review R31) (psrr_dvdd_midscale) | printed | 54.59 | 53.5 | 55.16 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 | printed |
| output impedance of outp at 1 MHz, code 512, the loaded impedance less a copy of the load (design review R31) (zout_outp_midscale) | printed | 326.3 | 312.4 | 334.4 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 | printed |
| output impedance of outn at 1 MHz, code 512, the loaded impedance less a copy of the load (design review R31) (zout_outn_midscale) | printed | 321.8 | 308.3 | 328.9 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 | printed |
| avdd to v(outn) - v(outp) at code 1023, the worst of 1, 10 and 50 MHz, ideal supplies with the loads on avdd (design review R31) (psrr_avdd_fullscale) | printed | 45.5 | 45.29 | 44.98 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 1023 | printed |
| dvdd to v(outn) - v(outp) at code 1023, the worst of 1, 10 and 50 MHz, ideal supplies with the loads on avdd (design review R31) (psrr_dvdd_fullscale) | printed | 43.97 | 46.02 | 43.91 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 1023 | printed |
| output impedance of outp at 1 MHz, code 1023, the loaded impedance less a copy of the load (design review R31) (zout_outp_fullscale) | printed | 227.8 | 220.2 | 224.5 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 1023 | printed |
| output impedance of outn at 1 MHz, code 1023, the loaded impedance less a copy of the load (design review R31) (zout_outn_fullscale) | printed | 416.5 | 387.3 | 451.8 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 1023 | printed |
| input capacitance of clk at the core, the larger of 10 and 100 MHz, code 512 with clk low (design review R31) (cin_clk) | printed | 9.394 | 9.321 | 9.487 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 | printed |
| input capacitance of t0 at the core, the larger of 10 and 100 MHz, code 512 with clk low (design review R31) (cin_t0) | printed | 1.219 | 1.2 | 1.393 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 | printed |
| input capacitance of b0 at the core, the larger of 10 and 100 MHz, code 512 with clk low (design review R31) (cin_b0) | printed | 1.511 | 1.505 | 1.526 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources, small signal at code 512 | printed |
| SFDR of a full-scale tone at 28.9 MHz (37 cycles in 128 samples) at 100 MS/s, the edge of the transmit band (sfdr_band_edge) | at least 60 dB | 69.66 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | met |
| worst cell: the CRR inverter's falling output (charge replacement, 50 %) ahead of its switch gate crossing com + Vth(SW) from the operating point, whole DAC (design review R27) (crr_replace_lead) | at least 0 ps | 4.112 | 10.64 | 3.129 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| worst cell: the CRR inverter's rising output (lift, 50 %) after its switch gate crosses com + Vth(SW) falling, whole DAC (design review R27) (crr_lift_lag) | at least 0 ps | 206.2 | 375.4 | 131 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| largest move of vbc from its settled level in the clock of a 511 to 512 transition (design review R24) (vbc_dip) | at most 1 mV | 0.3988 | 0.3833 | 0.4314 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| largest move of vbl from its settled level in the clock of a 511 to 512 transition (design review R24) (vbl_dip) | at most 1 mV | 0.0492 | 0.04646 | 0.05196 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| the function bench with clk 45 % high, at ss; samples from the launching (falling) edge (design review R17) (function_duty45) | at most 1 LSB | - | 0.01688 | - | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| midscale settling with clk 45 % high, at ss, from the launching (falling) edge (design review R17) (settling_duty45) | at most 8 ns | - | 1.696 | - | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| midscale glitch with clk 45 % high, at ss (design review R17) (glitch_duty45) | at most 5 pV*s | - | 1.493 | - | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| host's rising edge of clk to the midpoint of the 511 to 512 transition, printed (latency) | printed | 5.502 | 5.73 | 5.412 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | printed |
| power from every supply and the reference with the 5.47 MHz tone at every corner; the locked power row holds it at typical (power_corners) | printed | 2.861 | 2.517 | 3.382 | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | printed |
| output against code 512 at the 90 % samples of the three launches while rst_n is held low for two periods with clk running and d at 1023, whole DAC with the extracted decoder (design review R20) (reset_code) | at most 1 LSB | 0.003914 | 0.003143 | 0.005779 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | met |
| every supply and the reference over two clocks in which every source and the decoder's registers toggle (codes 1023, 0, 1023), whole DAC with the extracted decoder (power_toggle) | printed | 3.746 | 3.203 | 4.633 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | printed |
| largest move of (outp + outn) / 2 from its settled level in the clock of a 511 to 512 transition (design review R31) (common_mode_excursion) | printed | 1.536 | 2.196 | 1.158 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | printed |
| smallest vds less vdsat over every array unit, bit-line cascode, output cascode, saturated bias device and trim output mirror and source stack, code 1023 with the outputs at their full-scale low level (headroom) | at least 50 mV | 97.21 | 81.6 | 85.67 | transistors: bias, array extracted, switch cells (operating point) | met |
| the headroom row's margin at the top trim code, +15 (design review R19) (headroom_top_trim) | at least 50 mV | - | 92.82 | - | transistors: trim at its top code, bias, array extracted, switch cells (operating point) | met |
| largest \|full scale at the code found less 1.25 mA\| over the step towards 1.25 mA, reference 10 % high and 10 % low (trim_residual) | at most 0.5 steps | 0.3372 | 0.4437 | 0.2601 | transistors: trim, bias, array extracted, switch cells | met |
| smallest relative full-scale step over the 31 steps of the trim, at each of the three reference currents (trim_step_min) | at least 0.7 % | 0.8415 | 0.865 | 0.8101 | transistors: trim, bias, array extracted, switch cells | met |
| largest relative full-scale step over the 31 steps of the trim, at each of the three reference currents (trim_step_max) | at most 1.3 % | 0.9947 | 1.008 | 0.9607 | transistors: trim, bias, array extracted, switch cells | met |
| 1 when every step of the trim code raises full scale, at each of the three reference currents (trim_monotonic) | at least 1 | 1 | 1 | 1 | transistors: trim, bias, array extracted, switch cells | met |
| vbn within 0.2 mV of its final value after the trim steps from -16 to +15 and back, the later of the two (trim_settle) | at most 15 us | 5.328 | 3.99 | 6.749 | transistors: trim, bias, array extracted | met |
| largest code-independent skew of a cell against unary cell t7, from the charge instant (centroid of the change) of the outp cascodes' channel currents on the steps from code 0 to 1023 and back, whole DAC (design review R23) (bit_skew) | at most 5 ps | 609.5 | 613.1 | 620.8 | transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic | missed at tt, ss, ff |
| capacitance of node com per unit current at 1 GHz, largest over smallest less one, cells of weight 8 and up (com_capacitance_spread) | at most 0.3 | 2.893 | 3.1 | 2.87 | transistors: bias, array extracted, switch cells (operating point) | missed at tt, ss, ff |
| dp/dn crossing as a share of dvdd less (com + Vth(SW)) / dvdd + 0.05, com and the switch threshold from the operating point (design review R7, R18) (switch_gate_crossing) | at least 0 | 0.1414 | 0.1165 | 0.149 | transistors: one latch, schematic | met |
| lift of node X as a share of the swing, largest relative distance of a cell of any weight from the unary cell's (crr_lift_match) | at most 0.1 | 0.02409 | 0.06272 | 0.03135 | transistors: one switch cell, schematic | met |
| codes 511 and 1023 as simulated against the superposition of the single bits, so the static rows may take their levels from it (static_additivity) | at most 0.05 LSB | 0.005026 | 0.003414 | 0.008287 | transistors: bias, array extracted, switch cells, gates from the rails | met |
| phase margin of the bias loop, Tian injection at the tie between iref and vbn (design review R11) (bias_phase_margin) | at least 60 deg | 86.2 | 84.88 | 86.86 | transistors: bias and array extracted | met |
| unity-gain frequency of the bias loop over gm/(2 pi C) of the replica and the vbn node (design review R11) (bias_unity_gain) | at least 0.5 and at most 2 | 0.9467 | 0.9247 | 0.9571 | transistors: bias and array extracted | met |
| vbn within 0.2 mV of its final value, supplies and reference ramped from zero in 1 us (design review R12) (bias_startup) | at most 15 us | 11.8 | 10.39 | 13.43 | transistors: trim, bias and array extracted | met |
| vbn back within 0.2 mV after the reference returns from 101 us off (design review R12) (bias_recovery) | at most 12 us | 9.248 | 7.803 | 11 | transistors: trim, bias and array extracted | met |
| full-scale output current 10 us after the reference is removed (design review R12) (bias_off_current_10us) | at most 90 uA | 41.72 | 34.73 | 52.26 | transistors: trim, bias and array extracted | met |
| full-scale output current 100 us after the reference is removed (design review R12) (bias_off_current_100us) | at most 4.5 uA | 2.906 | 2.407 | 3.698 | transistors: trim, bias and array extracted | met |
| largest line of the 5.47 MHz tone's record less the fitted ideal held record (tone_error_spur) | printed | -75.7 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | printed |
| bin of that line (tone_error_spur_bin) | printed | 63 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | printed |
| largest error line of the 28.9 MHz tone (bin 37) (band_edge_error_spur) | printed | -72.15 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | printed |
| bin of that line (band_edge_error_spur_bin) | printed | 17 | - | - | transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources | printed |
| the model's largest error line at 5.47 MHz (model_error_spur_bin7) | printed | -74.78 | - | - | model, with its parameters from transistor benches at the corner (array extracted) | printed |
| bin of that line (model_error_spur_bin_bin7) | printed | 63 | - | - | model, with its parameters from transistor benches at the corner (array extracted) | printed |
| the model's largest error line at 28.9 MHz (model_error_spur_bin37) | printed | -70.66 | - | - | model, with its parameters from transistor benches at the corner (array extracted) | printed |
| bin of that line (model_error_spur_bin_bin37) | printed | 17 | - | - | model, with its parameters from transistor benches at the corner (array extracted) | printed |
| mismatches of t and b against the expected outputs of every code and the tone, of the model's settled level against R (2 code - 1023) I_lsb, and of code 512 during reset (decoder_failures) | at most 0 | 0 | - | - | decoder RTL in Icarus, with the model | met |
| samples of t and b holding x or z after rst_n first falls, with clk running (decoder_unknown_outputs) | at most 0 | 0 | - | - | decoder RTL in Icarus, with the model | met |
| worst setup and recovery slack of the routed decoder, slow Liberty (ss, -40 C, 1.60 V), 5 % derate, outputs 1 ns ahead of the falling edge of clk (decoder_setup_slack_slow) | at least 0 ns | 1.54 | - | - | static timing of the routed decoder (OpenROAD, sky130hd Liberty) | met |
| worst hold and removal slack of the routed decoder, slow Liberty, 5 % derate (decoder_hold_slack_slow) | at least 0 ns | 0.1182 | - | - | static timing of the routed decoder (OpenROAD, sky130hd Liberty) | met |
| worst setup and recovery slack of the routed decoder, fast Liberty (ff, 100 C, 1.95 V), 5 % derate (decoder_setup_slack_fast) | at least 0 ns | 3.281 | - | - | static timing of the routed decoder (OpenROAD, sky130hd Liberty) | met |
| worst hold and removal slack of the routed decoder, fast Liberty, 5 % derate (decoder_hold_slack_fast) | at least 0 ns | 0.3417 | - | - | static timing of the routed decoder (OpenROAD, sky130hd Liberty) | met |
| violations left by the detailed router (decoder_routing_violations) | at most 0 | 0 | - | - | static timing of the routed decoder (OpenROAD, sky130hd Liberty) | met |

Goals of the specification, from the same run:

| Goal | Value | Bound | Status |
|---|---|---|---|
| model_sfdr_error_db = abs(spec.model_sfdr_tt - spec.sfdr_tt) | 0.25 | at most 3 | met |
| crr_gain_db = spec.sfdr_tt - spec.sfdr_nocrr_tt | 3.74 | printed | printed |

## Appendix B. Runs

| Figures | Run | Command |
|---|---|---|
| Every table but the band's, and every curve | the CI run of commit 1a62891 (clean clone, empty HOME, exit 0) | `signoff run signoff/tubsteer.toml` |
| SFDR against frequency | the sources of commit acbbe96 | `make band` |

## Appendix C. Open items

Rows and parts not met or not built, from the pending list:

- `tubsteer:spec:bit_skew`: the gates of all 21 cells cross the switch threshold within 2 ps of each other, but the charge of the binary cells arrives late: by the charge instant of the outp cascode current, b0 trails unary cell t7 by 609, 613 and 621 ps at tt, ss and ff, and b0 to b3 by 613, 320, 146 and 50 ps at ss (CI run of commit 1a62891), so b0 to b2 each deliver 0.71 to 0.98 fC late, nearly the same charge, while their current scales with weight. Three attempts are recorded in doc/failures.md, judged at the first half-crossing of the current, which read 11.3, 14.6 and 51.4 ps; the midscale glitch reads 1.07 to 1.49 pV s against 5.
- `tubsteer:spec:com_capacitance_spread`: every cell carries the unary cell's switch pair, so node com per unit current grows as the weight falls: 1.32 fF in a unary cell, 1.90 in b5, 2.98 in b4 and 5.10 in b3 at 1 GHz, a spread of 2.89 over the cells of weight 8 and up, and 34.0 fF in b0 (headroom at tt, signoff sim on the sources of commit 303b11e). Under the one-geometry rule of the segmented core (design review R23) the row cannot hold 0.3; the fifteen unary cells agree within 0.009. The direction term that the row guarded is judged on every cell by bit_skew and on the unary cells by the model. Three attempts are recorded in doc/failures.md (a shared com diffusion 2.735, switches of 4 um 2.364, switches of 2 um 1.705 with the headroom down to 80.3 mV, headroom at tt); none was kept.
- `pin_capacitance`: the input capacitance of d0 to d9, rst_n and trim4 to trim0 is not measured: the AC benches (ac_midscale, ac_fullscale) hold the core driven from sources, without the decoder and the trim, so they give clk and the core's latch inputs only
- `datasheet_segmented`: doc/characterisation.md, doc/yield.md and doc/noise.md still describe the binary design: make characterise (setup and hold at the pins, compliance sweep), make yield and make noise were not run on the segmented core with the decoder, so the datasheet gives no compliance, no thermal-noise estimate and no yield, and its setup and hold come from the decoder's static timing alone
- `crossings_top_level`: the crossings (make crossings) were not run on the top level with the decoder, the trim and the supply decoupling
- `crossings_segmented`: at the six crossings (the command of make crossings on the cells and decks of commit acbbe96, crossing notes) one row besides the open ones is missed: crr_replace_lead reads -2.2 ps at ss_cold_high_supply, the replacement trailing the turn-on in the worst cell, against 4.1 ps or more ahead at the sign-off's corners and 10.6 ps ahead at ss with 1.62 V, so the margin falls as the supply rises. Five attempts at the CRR inverters are recorded in doc/failures.md: the replacement edge follows the inverter's NMOS alone, and the NMOS of 6 um that meets the row there (+1.90 ps with a PMOS of 0.84 um, +2.13 ps with the built PMOS) moves bit_skew from 11.2 and 13.8 ps to 15.0 to 19.2 ps at tt and ss; none was kept. The static bench's miss at ff_cold_high_supply was its deck's (device bypass in gmin stepping ended in no solution, vbn 1.9 mV); the decks now rerun without bypass when op leaves the bias off, and read DNL 0.153 and INL 0.226 LSB there (crossing notes).
- `tubsteer:faults:t7_weight_slip`: the planted model fault types the weight of unary source t7's switch cell as 4 instead of 64, but the array still feeds the cell its 64 units and the model bench reads 70.02 dB at tt with it, so model_sfdr_tt does not fail (signoff sim model on the patched sources of commit 9b76230; the CI run of 9b76230 agrees). The earlier form, the dp_t7 wire load typed 3.6 pF, read 60.12 dB and was not caught either (failure notes); the fault t7_gates_swapped, planted beside it, swaps t7's latch outputs at its switch cell and reads 24.34 dB (signoff sim model on the patched sources of commit acbbe96), so the row model_sfdr_tt is shown to fail on a circuit slip.
- `band_error_spur`: the error spur at 24.2 and 28.9 MHz reads -72.3 and -72.2 dBc at tt, -73.0 and -72.5 at ss and -71.2 and -71.3 at ff (make band on the sources of commit acbbe96), against -74 dBc or lower that the segmented core was expected to reach; SFDR is 66.58 dB or more at every band tone at every corner and the CRR gain at those two tones +4.7 to +7.5 dB. Three attempts are recorded in doc/failures.md: other CRR capacitor sizes (no gain), three times the vbc and vbl decoupling (-72.7 and -72.6 at tt), and output cascodes 0.3 um long (-75.3 and -73.4 at tt, but with the CRR capacitor, the decoupling and the binary timing then out of their rows); none was kept.
- `midscale_glitch_expected`: the midscale glitch reads 1.27, 1.49 and 1.07 pV s at tt, ss and ff (CI run of commit 20a82c8, the top level with the extracted decoder and array, other blocks schematic), against 0.5 pV s or less that the segmented core was expected to reach; the specification's 5 pV s is met. No attempt aimed at it is recorded. Among the attempts at other rows, output cascodes 0.3 um long read 0.82 pV s at tt (error spur attempt 3) and a CRR inverter PMOS of 0.84 um read 0.99 at tt and 1.28 at ss (crossing attempt 4); neither was kept, for the reasons in doc/failures.md.
- `run_time_budget`: the sign-off with the decoder is over the budget of 200 CPU minutes: the CI runs of commits 394a59c and 1a62891, the same decks and circuits, used 217.8 and 315.7 minutes of user time (49 min 56 s and 68 min 31 s on 8 cores), most benches 10 to 100 % slower in the second for a cause not examined, and the CI run of commit 20a82c8 used 294.5 (run-time notes). The model bench at three corners with its two fault reruns takes 58 to 82 minutes, the packaged-supply tone 21 to 33, the static bench 24 to 36 over the three corners and each whole-DAC run with the extracted decoder 4 to 10. The function deck runs at reltol 1e-3, which moved its errors by less than 0.001 LSB at tt; the same on the midscale deck moved the glitch by 7 % and the skew by 0.9 ps at tt, so it was not taken. No cut of a bench has been made
- `trim_range`: the lowest trim code (-16) reads -13.4, -13.8 and -12.9 % of full scale at tt, ss and ff against about -16 %, because each step down takes a share of the reference away from the replica, so the full scale falls as 1 / (1 + n k) and the steps shrink towards the bottom (bias notes, full-scale trim); the top code reads +14.3 to +15.1 %, and the trim search's rows for a reference 10 % high and low are met (CI run of commit 20a82c8). No attempt aimed at the range is recorded
- `benches_one_circuit`: the DC decks (benches/static_circuit.spice under static, static_sweep, headroom and the model's source currents; fullscale, loop, startup, noise and trim_step) and the switch_cell bench each type their own row of the 21 switch cells beside the bias instead of instantiating the core's, switch_cell and latch build their array units as bench subcircuits of the unit device, and switch_cell feeds its fourteen idle unary cells from ideal current sources; so a slip in the core's switch row or in the array's unit reaches the function, midscale and tone rows but not the DNL, INL, full-scale, headroom, loop, start-up, model, switch_off_current, crr_lift_match or switch_gate_crossing rows. One cell holding the bias, the array and the switch row, instantiated by the core and by every such deck, is not built

Rows missed in the sign-off run: bit_skew, com_capacitance_spread.
