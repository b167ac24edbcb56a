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

All blocks are hand-written SPICE in `cells/`, one block a file, and the top level `cells/tubsteer.spice` adds estimated wire loads, each with the wire length it assumes.

## Results

Every figure below is from the schematic (transistor netlists of every block with junction areas and estimated wire loads) and comes from one run: `signoff run signoff/tubsteer.toml` in `make check` on a clean clone of commit e9eca50. None is from an extracted layout or from the model, neither of which is built yet. Each value is the worst at its corner: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) or ff (1.98 V, 125 C, low).

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Function error, 100 MS/s, at 90 % of the period | 1.0 LSB | 0.027 | 0.113 | 0.020 | function |
| SFDR, 5.47 MHz full-scale tone | 60 dB | 69.53 | 69.40 | 69.30 | tone |
| Midscale settling to 1 LSB from the clock edge | 8 ns | 1.62 | 1.93 | 1.49 | midscale |
| Midscale glitch, area of the differential error | 5 pV s | 1.47 | 1.59 | 1.60 | midscale |
| Power at 100 MS/s, every supply and the reference | 7 mW | 2.77 | 2.45 | 3.24 | tone |
| Full-scale error over -40 to 125 C and 1.62 to 1.98 V | 2 % | 0.09 to 0.17 | 0.06 to 0.13 | 0.13 to 0.19 | fullscale |
| DNL, worst of the mismatch samples, schematic array | 0.8 LSB | 0.207 (8 samples) | 0.250 (7 of 8) | 0.118 (6 of 8) | static |
| INL, same runs | 1.0 LSB | 0.122 | 0.146 | 0.093 | static |
| Off side of all units 8 ns after turn-off | 0.25 LSB | 0.0018 | 0.0007 | 0.0036 | switch_cell |
| dp/dn crossing as a share of dvdd | 0.75 or more | 0.947 | 0.979 | 0.926 | latch |
| Clock to dp/dn crossing | | 0.47 ns | 0.72 ns | 0.38 ns | latch |

In that run three static samples (sample 7 at ss, samples 1 and 5 at ff) were still running at the 30-minute limit and gave no figure, so the run failed; the static bench now has a 90-minute limit. SFDR also meets the 66 dB stretch row at every corner. The same DAC with its CRR capacitors removed reads 69.73 dB at tt (tone_nocrr), 0.2 dB above the DAC with them: both lie within 0.7 dB of the 70.2 dB of an ideal 10-bit record, so quantization sets SFDR here and the CRR gain that the specification asks to be printed is -0.2 dB. The specification binds DNL and INL to the extracted array, which is not drawn yet, so those rows are not signed off by the schematic figures above and the array layout stands on the pending list. Power is lowest at ss because the supply is lowest there: the outputs draw the same 1.25 mA, and the switching power of the latches, drivers and CRR inverters falls with the square of the supply.

The array layout and its extraction, the real-number model with its rows, the datasheet, and the planted layout fault and model fault are not built yet; they stand in `signoff/pending` with their reasons. Tubsteer has no logic, so the checks and the fault that apply to logic have nothing to judge. One planted circuit fault is in place: `tests/faults/bit8_half_cell.patch` gives bit 8 too few units, and `signoff run` shows that function_tt catches it.

## Use

The project needs the `signoff` command, ngspice, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy and the klayout module, and pytest. `signoff` is the project's sign-off: the last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | plays the coherent tone on the whole DAC at typical and prints SFDR and power, then the midscale run, which prints settling and glitch |
| `make check` | the test command: builds, runs the tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make static SEED=3` | sweeps all 1024 codes at typical under mismatch samples 1 to 3 and prints INL and DNL of sample 3 |
| `make stimulus` | rewrites the committed clock and data sources in `benches/stimulus/` |
| `make layout` | draws the unit array into `build/gds/tubsteer_array.gds` and prints each net's units, centroid and mean squared radius |
| `make extract` | draws and extracts the array, capacitance only, into `build/extracted/tubsteer_array.spice` |
| `make layout-png` | redraws the site map `doc/array.png` |
| `make vss-drop` | calculates the static drop on the array's vss mesh and each bit's error from it |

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

## Array layout

![Site map of tubsteer_array, each site coloured by its net](doc/array.png)

tubsteer_array is drawn by a klayout.db script, `layout/tubsteer_array.py`, and judged by `signoff/array.toml` (DRC with the kit's KLayout deck and Magic's full rules, LVS, extraction). It is a grid of 35 by 35 sites of 20 um by 4 um (700 um by 140 um), each one nfet_01v8 of W 2.2 um and L 18 um with its own source, drain and gate contacts. With the bit-line trunks below and the vss buses the cell is 700 um by 170 um. A 33 by 33 core holds the 1023 bit units, the 32 replica units and 34 dummies, and a ring of 136 dummies surrounds it. Dummies have gate, drain and source on vss, and LVS drops them.

Bit 0 takes the centre site. The other core sites are taken in groups of four mirrored about both axes (two on an axis), nearest the centre first, and each group goes to the net that is furthest behind its share (error diffusion). Every centroid therefore lies on the centre, the xy term of a gradient cancels in every net, and the nets from bit 6 up sample every radius (mean squared radius within 1 % of the core's).

| Net | Drawing |
|---|---|
| vss | tap and li1 under a met1 rail on every row, via stacks to met4 straps in every second column, met4 buses above and below the array (label on the upper bus) |
| vbn | poly gates contacted through li1 to a met1 line on every row, two met3 straps in columns 11 and 23 (label on the strap) |
| b0 to b9, rep | drain through li1 to a short met1 jog, one met2 track a net in each column that holds the net, one met3 trunk a net below the array (label on the trunk) |

The tracks run along the columns. Heavy and light nets take turns across each column so that no two long tracks lie side by side, and bit 9 lies nearest the drains. The extracted capacitance of each bit line, all capacitors on the net, is below the 1 pF budget:

| Net | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | rep |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fF | 12.5 | 137 | 166 | 151 | 266 | 398 | 601 | 797 | 840 | 851 | 415 |

The extraction holds no wire resistance, so the static drop on the vss mesh is calculated by hand in `doc/vss_drop.md`. The worst bit is off by 0.0019 LSB against a 0.05 LSB rule.

## Documents

- `doc/design_review.rst`: the failing cases of the design review and what covers each.
- `doc/failures.md`: the design failures met while building, with cause and fix.
- `doc/run_time.md`: the timed tone run, the tolerance check, the static sweep's settings and CI's run time.
- `doc/vss_drop.md`: the static drop on the array's vss mesh, calculated from the drawn geometry.
