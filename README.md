# Tubsteer

Tubsteer is a 10-bit, 100 MS/s binary-weighted current-steering DAC in SKY130, the transmit DAC of an industrial powerline modem. It sinks 1.25 mA full scale from two outputs, each loaded by 100 ohm of res_generic_po to avdd and 2 pF, from one 1.8 V supply (1.62 V to 1.98 V) over -40 C to 125 C. Every bit is a cascoded-switch cell with charge-removal-replacement (CRR): when a switch turns off, an inverter lifts node X through a PMOS capacitor so that the cascode stops conducting without a slow subthreshold tail, and when it turns on the charge is returned. The technique is from "Design of a 1-V 10-bit 120-MS/s Current-Steering DAC with Transient-Improved Technique" (section IV), carried here to nfet_01v8 and pfet_01v8.

```
 clk ───► clock driver ──► lclk, lclkb ──────────────┐  (matched tree to ten latches)
                                                     ▼
 d_k ───► input buffer ──► master latch ──► rise/fall-time latch ──► dp_k, dn_k
                                                                        │
                        outn ◄── CASn ── Xn ── SWn ◄── dn_k             │
                                   vbc        │                         │
                        outp ◄── CASp ── Xp ── SWp ◄── dp_k ◄───────────┘
                                   vbc        │       CRR inverters lift Xp, Xn
                                             com_k     through PMOS capacitors
                                              │
 iref ──► bias (32-unit replica, vbc) ─ vbn ─► array: 2^k units of 2.2 x 18 um on com_k
```

All blocks are hand-written SPICE in `cells/`, one block a file, and the top level `cells/tubsteer.spice` adds estimated wire loads. The datasheet figures are in the results table below.

## Results

Every figure below is from the schematic (transistor netlists of every block with junction areas and estimated wire loads), from the run named beside it. None is from an extracted layout or from the model, neither of which is built yet.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Function error, 100 MS/s | 1.0 LSB | RESULT_FUNCTION | | | `signoff sim signoff/tubsteer.toml function` |
| SFDR, 5.47 MHz tone | 60 dB | RESULT_SFDR | | | `signoff sim signoff/tubsteer.toml tone` |
| Midscale settling to 1 LSB | 8 ns | RESULT_SETTLE | | | `signoff sim signoff/tubsteer.toml midscale` |
| Midscale glitch | 5 pV s | RESULT_GLITCH | | | `signoff sim signoff/tubsteer.toml midscale` |
| Power at 100 MS/s | 7 mW | RESULT_POWER | | | `signoff sim signoff/tubsteer.toml tone` |
| Full-scale error over -40 to 125 C, 1.62 to 1.98 V | 2 % | RESULT_FS | | | `signoff sim signoff/tubsteer.toml fullscale` |
| DNL, worst of 8 mismatch samples (schematic array) | 0.8 LSB | RESULT_DNL | | | `signoff sim signoff/tubsteer.toml static` |
| INL, same runs | 1.0 LSB | RESULT_INL | | | `signoff sim signoff/tubsteer.toml static` |

The specification binds DNL and INL to the extracted array, which is not drawn yet, so those two rows stay pending whatever the schematic gives.

## Use

The project needs the `signoff` command, ngspice, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy, and pytest. `signoff` is the project's sign-off: the last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | plays the coherent tone on the whole DAC at typical and prints SFDR and power, then the midscale run, which prints settling and glitch |
| `make check` | the test command: builds, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make static SEED=3` | sweeps all 1024 codes at typical under mismatch samples 1 to 3 and prints INL and DNL of sample 3 |
| `make stimulus` | rewrites the committed clock and data sources in `benches/stimulus/` |

CI (`.ci/run`) installs what it uses and calls `make check`.

## Blocks

| Subcircuit | Ports | Contents |
|---|---|---|
| tubsteer | avdd dvdd vss iref clk d0 ... d9 outp outn | top level, wire loads between blocks |
| tubsteer_bias | avdd vss iref vbn vbc rep | replica switch and cascode, self-cascode vbc generator, vbc decoupling |
| tubsteer_array | vss vbn b0 ... b9 rep | 1023 units on b0 to b9 and 32 replica units, each a separate instance |
| tubsteer_switch | dvdd vss com dp dn vbc outp outn (weight) | switch and cascode pairs, two CRR inverters and PMOS capacitors, gate-load dummy |
| tubsteer_latch | dvdd vss lclk lclkb d dp dn | master latch, rise/fall-time latch with NMOS positive feedback, feedthrough-cancelling inverters, switch-gate drivers |
| tubsteer_input_buffer | dvdd vss din d | data input buffer |
| tubsteer_clock_driver | dvdd vss clk lclk lclkb | clock buffer for lclk and lclkb |

Code bit d_k = 1 raises dp_k and steers its current into outp, so v(outn) - v(outp) rises with the code, from about -125 mV at code 0 to +125 mV at code 1023. Data is taken at the rising edge of clk. The interface needs reference current I_REF = 39.10 uA (32 LSB currents) into iref.

## Documents

- `doc/design_review.rst`: the failing cases of the design review and what covers each.
- `doc/failures.md`: the design failures met while building, with cause and fix.
- `doc/run_time.md`: the timed tone run and the tolerance check.
