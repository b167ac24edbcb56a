<!-- written by python/tubsteer/datasheet.py (make datasheet); edit that, not this file -->

# Tubsteer datasheet

Tubsteer is a 10-bit, 100 MS/s binary-weighted current-steering DAC in SKY130, the transmit DAC of an industrial powerline modem. Each bit steers its current between two cascoded outputs through a switch pair whose charge is removed and replaced by a small inverter and PMOS capacitor beside it (the charge-removal-replacement switch cell), so the node between the switches and the array stays quiet while the bit changes side. The bit currents come from 1023 identical NMOS units of 2.2 um by 18 um, drawn point-symmetric with a dummy ring; the bias is a 32-unit replica of them fed by the reference current.

```
 iref ──► bias (32-unit replica, cascode bias) ──► vbn, vbc
                                                   │
 clk ──► clock driver ──► lclk, lclkb              ▼
                             │          array of 1023 + 32 units (extracted)
 d0..d9 ──► input buffers ──► latches ──► dp, dn ──► CRR switch cells ──► outp, outn
                                                                            │
                                                           100 ohm to avdd, 2 pF
```

## Pins

| Pin | Kind | Function |
|---|---|---|
| avdd | supply | 1.8 V analog supply of the bias and the output loads |
| dvdd | supply | 1.8 V supply of the latches, input buffers, clock driver and CRR inverters |
| vss | ground | common ground |
| iref | input | reference current, 39.1 uA into the pin (32 units of 1.2219 uA) |
| clk | input | sample clock, 100 MS/s, CMOS levels; data is captured on the rising edge |
| d0 to d9 | input | offset-binary data word, d9 the MSB, CMOS levels, to be stable from 1 ns after one rising edge to the next |
| outp | output | current output, sinks the current of the bits that are one |
| outn | output | complementary current output, sinks the current of the bits that are zero |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply avdd, dvdd | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference current iref |  | 39.1 |  | uA |
| Sample rate |  | 100 |  | MS/s |
| Load on each output |  | 100 ohm res_generic_po to avdd and 2 pF |  |  |
| Full-scale output current |  | 1.25 |  | mA |

The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C, and ff at 1.98 V and 125 C.

## Electrical characteristics

From the clean-clone CI run of commit 23656cc. Each value is the worst at its corner; rows with mismatch samples give the worst of the samples. Stretch rows gate nothing.

| Parameter | Limit | tt | ss | ff | From | Status |
|---|---|---|---|---|---|---|
| whole DAC at 100 MS/s, largest error of a code sequence at 90% of the period, typical | at most 1 LSB | 0.04341 | - | - | extracted array, other blocks schematic | met |
| whole DAC at 100 MS/s, largest error of a code sequence at 90% of the period | at most 1 LSB | 0.04341 | 0.1449 | 0.03648 | extracted array, other blocks schematic | met |
| SFDR, 5.47 MHz full-scale tone (7 cycles in 128 samples) at 100 MS/s | at least 60 dB | 64.96 | 64.81 | 64.52 | extracted array, other blocks schematic | met |
| SFDR at typical, the figure that the model is compared with | at least 60 dB | 64.96 | - | - | extracted array, other blocks schematic | met |
| midscale major-transition settling to 1 LSB, from the clock edge | at most 8 ns | 2.122 | 2.566 | 1.96 | extracted array, other blocks schematic | met |
| differential midscale glitch | at most 5 pV*s | 2.275 | 2.659 | 2.279 | extracted array, other blocks schematic | met |
| power from every supply and the reference, tone at 100 MS/s, typical | at most 7 mW | 2.774 | - | - | extracted array, other blocks schematic | met |
| \|DNL\|, worst of eight fixed mismatch seeds, extracted array | at most 0.8 LSB | 0.2019 | 0.2451 | 0.163 | extracted array, other blocks schematic | met |
| \|INL\|, worst of eight fixed mismatch seeds, extracted array | at most 1 LSB | 0.116 | 0.139 | 0.09615 | extracted array, other blocks schematic | met |
| full-scale current against 1.25 mA at a fixed reference current, over temperature and supply | at least -2 and at most 2 % | 0.1716 | 0.1302 | 0.1917 | extracted array, other blocks schematic | met |
| SFDR of the real-number model at typical, parameters from block benches at the same corner | at least 60 dB | 67.83 | - | - | model (parameters from the transistors) | met |
| SFDR stretch | at least 66 dB | 64.96 | 64.81 | 64.52 | extracted array, other blocks schematic | stretch, missed at tt, ss, ff |
| SFDR of the real-number model at every corner | at least 60 dB | 67.83 | 66.78 | 66.26 | model (parameters from the transistors) | stretch, met |
| SFDR at typical of the same DAC with its CRR capacitors removed | printed | 66.91 | - | - | extracted array, other blocks schematic | printed |
| off side of all 1023 units, 8 ns after turn-off (design review R4) | at most 0.25 LSB | 0.001801 | 0.0007221 | 0.003552 | schematic | met |
| dp/dn crossing as a share of dvdd (design review R7) | at least 0.75 | 0.9473 | 0.9789 | 0.9257 | schematic | met |
| codes 511 and 1023 as simulated against the superposition of the single bits, so the static rows may take their levels from it, worst of 8 samples | at most 0.05 LSB | 0.005634 | 0.007304 | 0.00461 | extracted array, other blocks schematic | met |
| phase margin of the bias loop, Tian injection at the tie between iref and vbn (design review R11) | at least 60 deg | 88.66 | 88.46 | 88.73 | extracted array, other blocks schematic | met |
| unity-gain frequency of the bias loop over gm/(2 pi C) of the replica and the vbn node (design review R11) | at least 0.5 and at most 2 | 0.9831 | 0.9813 | 0.9837 | extracted array, other blocks schematic | met |
| vbn within 0.2 mV of its final value, supplies and reference ramped from zero in 1 us (design review R12) | at most 15 us | 9.895 | 9.161 | 10.7 | extracted array, other blocks schematic | met |
| vbn back within 0.2 mV after the reference returns from 101 us off (design review R12) | at most 12 us | 6.884 | 5.03 | 8.59 | extracted array, other blocks schematic | met |
| full-scale output current 10 us after the reference is removed (design review R12) | at most 90 uA | 40.39 | 34.1 | 50.23 | extracted array, other blocks schematic | met |
| full-scale output current 100 us after the reference is removed (design review R12) | at most 4.5 uA | 2.722 | 2.312 | 3.482 | extracted array, other blocks schematic | met |

Goals of the specification, from the same run:

| Goal | Value | Bound | Status |
|---|---|---|---|
| model_sfdr_error_db = abs(spec.model_sfdr_tt - spec.sfdr_tt) | 2.87 | at most 3 | met |
| crr_gain_db = spec.sfdr_tt - spec.sfdr_nocrr_tt | -1.95 | printed | printed |

## Curves

Output spectrum of the tone bench at tt, extracted array, from the clean-clone CI run of commit 23656cc (SFDR 64.96 dB).

![spectrum](plots/spectrum.png)

INL and DNL of mismatch sample 1 at tt, extracted array, by superposition of the single bits, from the clean-clone CI run of commit 23656cc (|INL| 0.050 LSB, |DNL| 0.033 LSB).

![INL and DNL](plots/inl_dnl.png)

Midscale major transition at tt, extracted array, from the clean-clone CI run of commit 23656cc.

![midscale](plots/midscale.png)

The drawn array (`make layout-png`):

![array](array.png)

The plots spectrum.png, inl_dnl.png and midscale.png in doc/plots are drawn by `make datasheet`, yield.png by `make yield` and band.png by `make band`.


## Yield over 300 mismatch seeds

Run: `make yield` on the sources of 8360bfd. Seeds 1 to 8 take all 1023 array unit currents from a DC run of the extracted array with mismatch (bench model_units); seeds 9 to 300 draw them with the relative sigma of those eight runs. DNL and INL are the model's static levels and SFDR is the specification's tone played through the real-number model, whose timing comes from the no-mismatch model bench at the same corner. Every figure here is from the model.

| Corner | Unit sigma | Figure | Limit | Mean | Sigma | Worst | Yield |
|---|---|---|---|---|---|---|---|
| tt | 0.382 % | DNL | at most 0.8 LSB | 0.129 | 0.062 | 0.311 | 100.0 % |
| tt | 0.382 % | INL | at most 1 LSB | 0.100 | 0.036 | 0.216 | 100.0 % |
| tt | 0.382 % | SFDR | at least 60 dB | 67.739 | 0.716 | 65.650 | 100.0 % |
| ss | 0.455 % | DNL | at most 0.8 LSB | 0.153 | 0.073 | 0.388 | 100.0 % |
| ss | 0.455 % | INL | at most 1 LSB | 0.119 | 0.043 | 0.259 | 100.0 % |
| ss | 0.455 % | SFDR | at least 60 dB | 66.718 | 0.761 | 64.580 | 100.0 % |
| ff | 0.317 % | DNL | at most 0.8 LSB | 0.107 | 0.052 | 0.279 | 100.0 % |
| ff | 0.317 % | INL | at most 1 LSB | 0.083 | 0.030 | 0.184 | 100.0 % |
| ff | 0.317 % | SFDR | at least 60 dB | 66.235 | 0.571 | 64.708 | 100.0 % |

### Agreement with the static rows

For seeds 1 to 8 the model's DNL and INL must agree with the static bench of the same sample within 0.02 LSB.

| Corner | Seed | DNL, model | DNL, static | INL, model | INL, static | Largest difference |
|---|---|---|---|---|---|---|
| tt | 1 | 0.0327 | 0.0332 | 0.0438 | 0.0504 | 0.0066 |
| tt | 2 | 0.1451 | 0.1269 | 0.0943 | 0.0917 | 0.0182 |
| tt | 3 | 0.1241 | 0.1139 | 0.0970 | 0.0878 | 0.0102 |
| tt | 4 | 0.1345 | 0.1174 | 0.1229 | 0.1160 | 0.0171 |
| tt | 5 | 0.0664 | 0.0766 | 0.0700 | 0.0766 | 0.0102 |
| tt | 6 | 0.0558 | 0.0552 | 0.0642 | 0.0548 | 0.0094 |
| tt | 7 | 0.2201 | 0.2019 | 0.1162 | 0.1073 | 0.0182 |
| tt | 8 | 0.1155 | 0.0991 | 0.1036 | 0.1040 | 0.0163 |
| ss | 1 | 0.0402 | 0.0413 | 0.0606 | 0.0600 | 0.0011 |
| ss | 2 | 0.1543 | 0.1570 | 0.1096 | 0.1105 | 0.0027 |
| ss | 3 | 0.1377 | 0.1394 | 0.1072 | 0.1083 | 0.0017 |
| ss | 4 | 0.1424 | 0.1465 | 0.1379 | 0.1390 | 0.0041 |
| ss | 5 | 0.0898 | 0.0878 | 0.0913 | 0.0905 | 0.0019 |
| ss | 6 | 0.0659 | 0.0652 | 0.0694 | 0.0689 | 0.0006 |
| ss | 7 | 0.2425 | 0.2451 | 0.1278 | 0.1290 | 0.0026 |
| ss | 8 | 0.1191 | 0.1242 | 0.1229 | 0.1238 | 0.0051 |
| ff | 1 | 0.0246 | 0.0247 | 0.0439 | 0.0430 | 0.0009 |
| ff | 2 | 0.1010 | 0.1003 | 0.0740 | 0.0753 | 0.0013 |
| ff | 3 | 0.0897 | 0.0905 | 0.0698 | 0.0700 | 0.0008 |
| ff | 4 | 0.0886 | 0.0923 | 0.0951 | 0.0961 | 0.0037 |
| ff | 5 | 0.0685 | 0.0676 | 0.0649 | 0.0648 | 0.0009 |
| ff | 6 | 0.0470 | 0.0459 | 0.0424 | 0.0428 | 0.0010 |
| ff | 7 | 0.1607 | 0.1630 | 0.0870 | 0.0879 | 0.0024 |
| ff | 8 | 0.0731 | 0.0771 | 0.0843 | 0.0858 | 0.0040 |

The largest difference is 0.0182 LSB, so the 0.02 LSB agreement is met.

![DNL and INL over 300 seeds](plots/yield.png)

## SFDR over the band

A powerline transmitter uses the band up to 30 MHz, where transition errors grow with the tone frequency. Each tone is a full-scale sine of the tone bench's record, 128 analysed clocks at 100 MS/s after 4 warm-up clocks, with the tone in the bin given. The ideal held record of the same codes sets the quantization floor and carries the sinc droop of the held output, so its SFDR is given beside each bin. The error spur is the largest line in the first Nyquist zone after the ideal held record, with its gain, offset and delay fitted, is subtracted from v_diff by the same exact integral. It is given in dBc of the tone with its bin. The CRR gain is the error spur without the CRR capacitors less the error spur with them, so a positive gain means that the CRR capacitors lower the largest error line.

Every transistor figure comes from one run of `make band` on the sources of commit 8360bfd. It ran `signoff sim benches/band.toml tone_bin7 tone_bin7_nocrr tone_bin15 tone_bin15_nocrr tone_bin23 tone_bin23_nocrr tone_bin31 tone_bin31_nocrr tone_bin37 tone_bin37_nocrr tone_bin45 tone_bin45_nocrr tone_bin53 tone_bin53_nocrr tone_bin61 tone_bin61_nocrr --corner tt`, then `signoff sim benches/band.toml midscale midscale_nocrr switch_cell switch_cell_nocrr --corner tt,ss,ff`. The whole-DAC benches (the tones and midscale) simulate the schematic blocks with the extracted array, capacitance only. switch_cell simulates the schematic switch cells on stand-ins of the array. None of these figures is from the model.

### Tones at tt

| Bin | Tone (MHz) | Ideal SFDR (dB) | SFDR (dB) | SFDR without CRR (dB) | Error spur (dBc) | Error spur without CRR (dBc) | CRR gain (dB) |
|---|---|---|---|---|---|---|---|
| 7 | 5.47 | 70.2 | 64.96 | 66.91 | -65.0 (bin 21) | -67.0 (bin 21) | -2.0 |
| 15 | 11.72 | 70.6 | 60.44 | 62.41 | -60.5 (bin 45) | -62.4 (bin 45) | -2.0 |
| 23 | 17.97 | 71.1 | 60.01 | 59.11 | -60.0 (bin 59) | -59.1 (bin 59) | +0.9 |
| 31 | 24.22 | 69.7 | 57.81 | 57.37 | -57.8 (bin 35) | -57.4 (bin 35) | +0.4 |
| 37 | 28.91 | 69.4 | 59.97 | 59.27 | -60.0 (bin 17) | -59.3 (bin 17) | +0.7 |
| 45 | 35.16 | 68.5 | 62.36 | 63.86 | -62.3 (bin 7) | -63.8 (bin 7) | -1.5 |
| 53 | 41.41 | 67.5 | 64.33 | 64.14 | -65.4 (bin 49) | -65.1 (bin 57) | +0.3 |
| 61 | 47.66 | 66.5 | 66.18 | 64.97 | -66.9 (bin 31) | -65.6 (bin 31) | +1.3 |

SFDR falls below 60 dB at 17.97 MHz on the transistors at tt without CRR (59.11 dB); 17.97 MHz on the model at ss without CRR (56.78 dB); 24.22 MHz on the transistors at tt (57.81 dB); 24.22 MHz on the transistors at tt without CRR (57.37 dB); 28.91 MHz on the transistors at tt (59.97 dB); 28.91 MHz on the transistors at tt without CRR (59.27 dB); 47.66 MHz on the model at tt without CRR (57.53 dB); 47.66 MHz on the model at ss without CRR (55.00 dB); 47.66 MHz on the model at ff without CRR (57.29 dB). The 60 dB row of the specification holds only for the 5.47 MHz tone, so these are no missed rows, but the DAC does not hold 60 dB across the band.

### Model

The model's figures are read from a completed run of the benches model_band and model_band_nocrr in build/signoff/band_model, `signoff sim benches/band.toml model_band model_band_nocrr --corner tt,ss,ff`. Each measures the model's parameters on the transistors at its corner (schematic blocks with the extracted array), model_band_nocrr its timing on the DAC without the CRR capacitors, and plays the same records through the real-number model. That run holds tt, ss, ff, and a corner that it does not hold reads "not run".

With the CRR capacitors:

| Bin | SFDR tt (dB) | SFDR ss (dB) | SFDR ff (dB) | Error spur tt (dBc) | Error spur ss (dBc) | Error spur ff (dBc) |
|---|---|---|---|---|---|---|
| 7 | 67.83 | 66.78 | 66.26 | -68.0 | -66.9 | -66.4 |
| 15 | 67.14 | 65.35 | 65.06 | -67.2 | -65.4 | -65.1 |
| 23 | 63.26 | 61.64 | 62.08 | -63.2 | -61.6 | -62.0 |
| 31 | 65.86 | 63.90 | 64.26 | -65.8 | -63.8 | -64.2 |
| 37 | 69.32 | 67.96 | 68.20 | -70.1 | -67.8 | -68.0 |
| 45 | 68.03 | 66.87 | 68.10 | -71.7 | -70.1 | -71.3 |
| 53 | 66.49 | 64.58 | 65.01 | -66.4 | -64.5 | -64.9 |
| 61 | 62.54 | 60.93 | 61.39 | -62.5 | -60.9 | -61.4 |

Without the CRR capacitors:

| Bin | SFDR tt (dB) | SFDR ss (dB) | SFDR ff (dB) | Error spur tt (dBc) | Error spur ss (dBc) | Error spur ff (dBc) |
|---|---|---|---|---|---|---|
| 7 | 68.86 | 66.99 | 68.28 | -70.7 | -68.8 | -69.4 |
| 15 | 62.88 | 61.94 | 62.50 | -62.8 | -61.9 | -62.5 |
| 23 | 61.00 | 56.78 | 60.49 | -61.0 | -56.7 | -60.4 |
| 31 | 65.87 | 61.47 | 64.52 | -65.8 | -61.4 | -64.5 |
| 37 | 69.19 | 68.13 | 69.42 | -69.6 | -68.4 | -69.7 |
| 45 | 64.95 | 63.52 | 64.65 | -67.8 | -65.9 | -67.3 |
| 53 | 64.60 | 61.52 | 63.42 | -64.5 | -61.5 | -63.4 |
| 61 | 57.53 | 55.00 | 57.29 | -57.5 | -55.0 | -57.2 |

A record of 1024 clocks with the tone in bin 297 (29.0 MHz) lowers the quantization floor to about 77 dB, so the error spur and the CRR gain show more plainly. It runs on the model alone:

| Corner | Ideal SFDR (dB) | SFDR (dB) | SFDR without CRR (dB) | Error spur (dBc) | Error spur without CRR (dBc) | CRR gain (dB) |
|---|---|---|---|---|---|---|
| tt | 77.1 | 69.76 | 69.22 | -70.3 (bin 133) | -69.3 (bin 430) | +1.0 |
| ss | 77.1 | 67.59 | 68.39 | -68.0 (bin 133) | -68.7 (bin 133) | -0.7 |
| ff | 77.1 | 67.73 | 70.24 | -68.1 (bin 133) | -70.1 (bin 133) | -2.0 |

### CRR capacitors and the other figures

Midscale settling and glitch are the midscale bench's, and the off-side current is switch_cell's ioff_lsb, all 1023 units 8 ns after turn-off. Each ran with the CRR capacitors and without them at every corner.

| Figure | tt | tt without CRR | ss | ss without CRR | ff | ff without CRR | Bench |
|---|---|---|---|---|---|---|---|
| Midscale settling (ns) | 2.12 | 2.66 | 2.57 | 3.01 | 1.96 | 2.62 | midscale |
| Midscale glitch (pV s) | 2.28 | 3.11 | 2.66 | 3.57 | 2.28 | 3.25 | midscale |
| Off side 8 ns after turn-off (LSB) | 0.0018 | 1.5648 | 0.0007 | 1.4726 | 0.0036 | 1.6598 | switch_cell |

![SFDR and error spur against the tone frequency](plots/band.png)


## Output noise estimate

The output noise of Tubsteer is an estimate, taken from a small-signal .noise analysis at the operating points of codes 0, 511 and 1023 with the clock stopped. ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of a DAC that is switching is not simulated.

### Method

The testbench `benches/noise.sp` holds the bias block, the array, the ten switch cells with their gates held by DC sources at the code, and on each output 100 ohm of res_generic_po to avdd and a 2 pF MIM capacitor, as in the whole-DAC harness. The array is the extracted layout, capacitance only, and every other block is the schematic. The input of the analysis is a zero-volt source in series with the outp load, so it does not move the operating point, and the output is v(outn, outp). The sparse solver is used because KLU gives wrong noise.

The sweep runs from 5 Hz to 50 MHz at 20 points a decade and stands for the first Nyquist zone. The output noise density is integrated over it with a power law between points, as ngspice integrates. The integral must agree with ngspice's onoise_total within 0.5 %, and the integrated noise of the devices must add up to the total within 1 %, or the run fails. The LSB is the simulated step, code 1023 less code 0 over 1023, and a full-scale sine has an rms value of 1023 LSB / (2 sqrt 2).

### Figures

| Corner | Code | Noise estimate, uV rms | Density at 1 MHz, nV/sqrt(Hz) | Density at 10 MHz, nV/sqrt(Hz) | SNR estimate of a full-scale sine, dB |
|---|---|---|---|---|---|
| tt | 0 | 18.24 | 2.929 | 2.465 | 73.71 |
| tt | 511 | 17.43 | 2.474 | 2.465 | 74.11 |
| tt | 1023 | 18.24 | 2.929 | 2.465 | 73.71 |
| ss | 0 | 18.04 | 3.082 | 2.397 | 74.60 |
| ss | 511 | 16.96 | 2.411 | 2.397 | 75.13 |
| ss | 1023 | 18.04 | 3.082 | 2.397 | 74.60 |
| ff | 0 | 19.57 | 3.010 | 2.676 | 72.68 |
| ff | 511 | 18.92 | 2.682 | 2.675 | 72.97 |
| ff | 1023 | 19.57 | 3.010 | 2.676 | 72.68 |

The LSB read 244.60 uV at tt, 267.78 uV at ss and 232.84 uV at ff. At every corner and code the estimate lies 10.7 dB or more below the quantization noise of an ideal 10-bit converter (LSB / sqrt 12).

### Contributions

Each group's share of the output noise power over the band, in percent:

| Group | tt 0 | tt 511 | tt 1023 | ss 0 | ss 511 | ss 1023 | ff 0 | ff 511 | ff 1023 |
|---|---|---|---|---|---|---|---|---|---|
| array bit units | 40.64 | 45.06 | 40.64 | 43.76 | 50.35 | 43.76 | 38.22 | 41.26 | 38.22 |
| bias block, tie and the 32 replica units | 9.39 | 0.01 | 9.39 | 12.59 | 0.01 | 12.59 | 7.02 | 0.01 | 7.02 |
| switch-cell cascodes | 0.31 | 0.51 | 0.31 | 0.44 | 0.76 | 0.44 | 0.22 | 0.38 | 0.22 |
| switches | 0.02 | 0.05 | 0.02 | 0.04 | 0.08 | 0.04 | 0.02 | 0.04 | 0.02 |
| CRR inverters, capacitors and gate dummies | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| load resistors | 49.63 | 54.37 | 49.63 | 43.15 | 48.80 | 43.15 | 54.51 | 58.31 | 54.51 |

The load resistors and the array bit units give 86.9 % or more of the noise power. The noise of the bias block and its replica units moves vbn and so every unit at once. At codes 0 and 1023 all of it reaches the difference (7.0 % or more of the power) and raises the density at 1 MHz, and at code 511 it splits evenly between the outputs and cancels (0.01 % or less). The largest single devices at tt:

| Code | Device | Noise estimate, uV rms | Share of the noise power, % |
|---|---|---|---|
| 0 | xrloadp | 9.096 | 24.86 |
| 0 | xrloadn | 9.081 | 24.78 |
| 0 | xarray.x40 (on rep) | 0.971 | 0.28 |
| 511 | xrloadn | 9.091 | 27.19 |
| 511 | xrloadp | 9.089 | 27.18 |
| 511 | xswitch9.xcasn | 0.730 | 0.18 |
| 1023 | xrloadn | 9.096 | 24.86 |
| 1023 | xrloadp | 9.081 | 24.78 |
| 1023 | xarray.x40 (on rep) | 0.971 | 0.28 |

### Load resistors

The poly load resistors make thermal noise in .noise. Their noise is checked against 4kTR integrated over the same band, with the resistance read from the operating point (drop over current) and the corner's temperature, and a run outside 0.90 to 1.02 of the hand figure fails. A small deficit is expected, because the noise current of each load divides into the cascodes' output resistance and into the output capacitance, whose pole with 100 ohm and 2 pF lies near 0.8 GHz.

| Corner | Temperature, C | Loads, ohm (outp, outn) | 4kTR of each, nV/sqrt(Hz) | 4kTR of both over the band, uV rms | Simulated, both, code 511, uV rms | Simulated over hand |
|---|---|---|---|---|---|---|
| tt | 27 | 99.97, 99.97 | 1.287 | 12.87 | 12.86 | 0.9987 |
| ss | -40 | 109.48, 109.48 | 1.187 | 11.87 | 11.85 | 0.9981 |
| ff | 125 | 95.12, 95.12 | 1.446 | 14.46 | 14.45 | 0.9989 |

### Limits of the estimate

- The clock is stopped, so the noise of the latches, input buffers and clock driver, clock jitter, and noise that the switching folds into the band are not in the figures.
- The reference current and the supplies are ideal and noiseless.
- Flicker noise below 5 Hz is left out.
- The extracted array holds no wire resistance, whose thermal noise is left out with it.

### Run

Every figure above comes from `make noise`, which runs `signoff sim signoff/tubsteer.toml noise --corner tt,ss,ff -j 2` and then this generator, on the sources of commit f451880. The array is the extracted layout, capacitance only, and the other blocks are schematics. The bench has no row in the specification and is not part of `signoff run`.

## Open items

Rows and parts not met or not built, from the pending list:

- `architecture_band_note`: the plan's "SFDR over the band" gives the first schematic's error spur at 5.47 MHz as about -70 dBc; on the extracted array it reads -65.0 dBc (band notes, tone at tt). The plan is not the project's to edit, so the figure there stands until the plan is revised.

Rows missed in the run above: sfdr_66.
