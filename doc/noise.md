<!-- written by python3 -m tubsteer.noise (make noise) from the runs of benches/noise.sp; do not edit -->

# Output noise estimate

The output noise of Tubsteer is an estimate, taken from a small-signal .noise analysis at the operating points of codes 0, 511 and 1023 with the clock stopped. ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of a DAC that is switching is not simulated.

## Method

The testbench `benches/noise.sp` holds the bias block, the array, the ten switch cells with their gates held by DC sources at the code, and on each output 100 ohm of res_generic_po to avdd and a 2 pF MIM capacitor, as in the whole-DAC harness. The array is the extracted layout, capacitance only, and every other block is the schematic. The input of the analysis is a zero-volt source in series with the outp load, so it does not move the operating point, and the output is v(outn, outp). The sparse solver is used because KLU gives wrong noise.

The sweep runs from 5 Hz to 50 MHz at 20 points a decade and stands for the first Nyquist zone. The output noise density is integrated over it with a power law between points, as ngspice integrates. The integral must agree with ngspice's onoise_total within 0.5 %, and the integrated noise of the devices must add up to the total within 1 %, or the run fails. The LSB is the simulated step, code 1023 less code 0 over 1023, and a full-scale sine has an rms value of 1023 LSB / (2 sqrt 2).

## Figures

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

## Contributions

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

## Load resistors

The poly load resistors make thermal noise in .noise. Their noise is checked against 4kTR integrated over the same band, with the resistance read from the operating point (drop over current) and the corner's temperature, and a run outside 0.90 to 1.02 of the hand figure fails. A small deficit is expected, because the noise current of each load divides into the cascodes' output resistance and into the output capacitance, whose pole with 100 ohm and 2 pF lies near 0.8 GHz.

| Corner | Temperature, C | Loads, ohm (outp, outn) | 4kTR of each, nV/sqrt(Hz) | 4kTR of both over the band, uV rms | Simulated, both, code 511, uV rms | Simulated over hand |
|---|---|---|---|---|---|---|
| tt | 27 | 99.97, 99.97 | 1.287 | 12.87 | 12.86 | 0.9987 |
| ss | -40 | 109.48, 109.48 | 1.187 | 11.87 | 11.85 | 0.9981 |
| ff | 125 | 95.12, 95.12 | 1.446 | 14.46 | 14.45 | 0.9989 |

## Limits of the estimate

- The clock is stopped, so the noise of the latches, input buffers and clock driver, clock jitter, and noise that the switching folds into the band are not in the figures.
- The reference current and the supplies are ideal and noiseless.
- Flicker noise below 5 Hz is left out.
- The extracted array holds no wire resistance, whose thermal noise is left out with it.

## Run

Every figure above comes from `make noise`, which runs `signoff sim signoff/tubsteer.toml noise --corner tt,ss,ff -j 2` and then this generator, on the sources of commit f451880. The array is the extracted layout, capacitance only, and the other blocks are schematics. The bench has no row in the specification and is not part of `signoff run`.
