<!-- written by python3 -m tubsteer.noise (make noise) from the runs of benches/noise.sp; do not edit -->

# Output noise estimate

The output noise of Tubsteer is an estimate, taken from a small-signal .noise analysis at the operating points of codes 0, 511 and 1023 with the clock stopped. ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of a DAC that is switching is not simulated.

## Method

The testbench `benches/noise.sp` holds the bias block, the array, the ten switch cells with their gates held by DC sources at the code, and on each output 100 ohm of res_generic_po to avdd and a 2 pF MIM capacitor, as in the whole-DAC harness. The array is the extracted layout, capacitance only, and every other block is the schematic. The input of the analysis is a zero-volt source in series with the outp load, so it does not move the operating point, and the output is v(outn, outp). The sparse solver is used because KLU gives wrong noise.

The sweep runs from 5 Hz to 50 MHz at 20 points a decade and stands for the first Nyquist zone. The output noise density is integrated over it with a power law between points, as ngspice integrates. The integral must agree with ngspice's onoise_total within 0.5 %, and the integrated noise of the devices must add up to the total within 1 %, or the run fails. The LSB is the simulated step, code 1023 less code 0 over 1023, and a full-scale sine has an rms value of 1023 LSB / (2 sqrt 2).

## Figures

| Corner | Code | Noise estimate, uV rms | Density at 1 MHz, nV/sqrt(Hz) | Density at 10 MHz, nV/sqrt(Hz) | SNR estimate of a full-scale sine, dB |
|---|---|---|---|---|---|
| tt | 0 | 18.10 | 2.911 | 2.438 | 73.77 |
| tt | 511 | 17.36 | 2.451 | 2.446 | 74.13 |
| tt | 1023 | 18.10 | 2.911 | 2.438 | 73.77 |
| ss | 0 | 17.96 | 3.109 | 2.369 | 74.63 |
| ss | 511 | 16.94 | 2.386 | 2.380 | 75.13 |
| ss | 1023 | 17.96 | 3.109 | 2.369 | 74.63 |
| ff | 0 | 19.39 | 2.978 | 2.647 | 72.74 |
| ff | 511 | 18.81 | 2.658 | 2.654 | 73.01 |
| ff | 1023 | 19.39 | 2.978 | 2.647 | 72.74 |

The LSB read 244.28 uV at tt, 267.50 uV at ss and 232.49 uV at ff. At every corner and code the estimate lies 10.8 dB or more below the quantization noise of an ideal 10-bit converter (LSB / sqrt 12).

## Contributions

Each group's share of the output noise power over the band, in percent:

| Group | tt 0 | tt 511 | tt 1023 | ss 0 | ss 511 | ss 1023 | ff 0 | ff 511 | ff 1023 |
|---|---|---|---|---|---|---|---|---|---|
| array bit units | 38.83 | 43.25 | 38.83 | 41.39 | 48.06 | 41.39 | 36.58 | 39.62 | 36.58 |
| bias block, tie and the 32 replica units | 9.69 | 0.00 | 9.69 | 13.47 | 0.00 | 13.47 | 7.14 | 0.00 | 7.14 |
| switch-cell output and bit-line cascodes | 1.01 | 1.89 | 1.01 | 1.54 | 2.96 | 1.54 | 0.73 | 1.34 | 0.73 |
| switches | 0.00 | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | 0.00 | 0.00 | 0.00 |
| CRR inverters, capacitors and gate dummies | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| load resistors | 50.45 | 54.85 | 50.45 | 43.58 | 48.97 | 43.58 | 55.54 | 59.02 | 55.54 |

The load resistors and the array bit units give 85.0 % or more of the noise power. The noise of the bias block and its replica units moves vbn and so every unit at once. At codes 0 and 1023 all of it reaches the difference (7.1 % or more of the power) and raises the density at 1 MHz, and at code 511 it splits evenly between the outputs and cancels (0.00 % or less). The largest single devices at tt:

| Code | Device | Noise estimate, uV rms | Share of the noise power, % |
|---|---|---|---|
| 0 | xrloadp | 9.095 | 25.24 |
| 0 | xrloadn | 9.089 | 25.21 |
| 0 | xswitch9.xbl | 1.144 | 0.40 |
| 511 | xrloadn | 9.093 | 27.42 |
| 511 | xrloadp | 9.093 | 27.42 |
| 511 | xswitch9.xbl | 1.524 | 0.77 |
| 1023 | xrloadn | 9.095 | 25.24 |
| 1023 | xrloadp | 9.089 | 25.21 |
| 1023 | xswitch9.xbl | 1.144 | 0.40 |

## Load resistors

The poly load resistors make thermal noise in .noise. Their noise is checked against 4kTR integrated over the same band, with the resistance read from the operating point (drop over current) and the corner's temperature, and a run outside 0.90 to 1.02 of the hand figure fails. A small deficit is expected, because the noise current of each load divides into the cascodes' output resistance and into the output capacitance, whose pole with 100 ohm and 2 pF lies near 0.8 GHz.

| Corner | Temperature, C | Loads, ohm (outp, outn) | 4kTR of each, nV/sqrt(Hz) | 4kTR of both over the band, uV rms | Simulated, both, code 511, uV rms | Simulated over hand |
|---|---|---|---|---|---|---|
| tt | 27 | 99.97, 99.97 | 1.287 | 12.87 | 12.86 | 0.9989 |
| ss | -40 | 109.48, 109.48 | 1.187 | 11.87 | 11.86 | 0.9985 |
| ff | 125 | 95.12, 95.12 | 1.446 | 14.46 | 14.45 | 0.9992 |

## Limits of the estimate

- The clock is stopped, so the noise of the latches, input buffers and clock driver, clock jitter, and noise that the switching folds into the band are not in the figures.
- The reference current and the supplies are ideal and noiseless.
- Flicker noise below 5 Hz is left out.
- The extracted array holds no wire resistance, whose thermal noise is left out with it.

## Run

Every figure above comes from `make noise`, which runs `signoff sim signoff/tubsteer.toml noise --corner tt,ss,ff -j 2` and then this generator, on the sources of commit 1ed4952. The array is the extracted layout, capacitance only, and the other blocks are schematics. The bench has no row in the specification and is not part of `signoff run`.
