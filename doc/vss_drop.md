# Static drop on the array's vss mesh

Every unit of tubsteer_array conducts 1.222 uA whatever the code, 1.289 mA for the 1055 units, so the drop along the vss mesh is static and acts on the sources as a fixed mismatch. A unit whose source sits dV above the others loses 2 dV/Vov of its current, so source k is off by

    error_k = n_k x 2 dV_k / Vov   (LSB)

where n_k is the number of units of the source (64 for each unary source u0 to u14, 2^j for bit b_j), dV_k is the mean source voltage of its units less the mean over all 1023 array units, and Vov = 0.3 V. Every source must stay below 0.05 LSB.

No simulation sees this drop. The extraction is capacitance only (parasitics = "c"), so the extracted netlist ties every source straight to the vss port. The drop is calculated by hand from the drawn geometry with `make vss-drop` (layout/vss_drop.py), which reads the placement and the mesh dimensions from the layout script.

## Mesh

Each row of sites has a metal-1 rail over its substrate tap. The rail is 0.7 um wide over the first 5.5 um of each 20 um site, where the stacks land, and 0.3 um wide under the bit-line tracks. In every second column (0, 2, ..., 34) a via stack on every row joins the rail to a metal-4 strap 2.8 um wide that runs the height of the array. The straps end on two metal-4 buses 5 um wide and 700 um long, one above the array and one below the bit-line trunks.

| Element | Drawing | Squares or cuts | Nominal | Maximum |
|---|---|---|---|---|
| Rail, one site | met1, 5.5 um at 0.7 um and 14.5 um at 0.3 um | 56.2 sq | 7.02 ohm | 8.15 ohm |
| Stack, rail to strap | via1, via2, via3 | 10, 4, 4 cuts | 2.16 ohm | 5.50 ohm |
| Strap, one row | met4, 4 um at 2.8 um | 1.43 sq | 0.067 ohm | 0.080 ohm |
| Strap, bottom row to bus | met4, 37.35 um at 2.8 um | 13.34 sq | 0.627 ohm | 0.747 ohm |
| Strap, top row to bus | met4, 4.65 um at 2.8 um | 1.66 sq | 0.078 ohm | 0.093 ohm |
| Bus, between straps | met4, 40 um at 5 um | 8 sq | 0.376 ohm | 0.448 ohm |

Sheet and cut resistances are the RESISTANCE entries of the LAYER sections in the nominal and maximum technology LEFs of the sky130_fd_sc_hd library in the PDK:

| Layer | Nominal | Maximum |
|---|---|---|
| met1 | 0.125 ohm/sq | 0.145 ohm/sq |
| met4 | 0.047 ohm/sq | 0.056 ohm/sq |
| via (via1) | 4.5 ohm | 15 ohm |
| via2 | 3.41 ohm | 8 ohm |
| via3 | 3.41 ohm | 8 ohm |

The nominal values are also those of the extract section of Magic's sky130A technology file.

## Calculation

The script solves the node voltages of the resistor network above, with one rail node per site, one strap node per row in each strapped column and one bus node per strap. Each unit draws its 1.222 uA at its own site, and dummies draw nothing. The path from a source through its local interconnect and the tap to the rail is the same in every site, so it shifts every unit alike and is left out.

Where the level above will ground the buses is not fixed yet, so three cases are solved:

- both buses fed at their left ends, in which the current of the whole array runs up to 700 um along each bus
- both buses fed at their two ends, in which current runs up to 350 um along each bus
- both buses held at ground along their length

Feeding from the right ends gives the same errors as from the left, because the placement is mirrored about the vertical axis.

## Results

The figures are from `make vss-drop` on sources that were not committed as they were run. They are a hand calculation on the drawn geometry of the extracted layout's mesh, and no simulation made them. The source voltage of the units spans:

| Feed | Nominal | Maximum |
|---|---|---|
| Buses fed at their left ends | 146 to 1472 uV | 195 to 1750 uV |
| Buses fed at both ends | 79 to 437 uV | 107 to 524 uV |
| Buses held along their length | 10.3 to 45.1 uV | 18.1 to 60.7 uV |

Fed from one end, the buses give the largest drop: the highest source voltage is 3.4 times that of the buses fed at both ends at nominal resistance and 3.3 times at maximum. The source errors do not change with it: every dV_k of the one-end case agrees with the both-ends case within 0.04 uV. Removing the feed at the right ends adds a drop that grows nearly linearly along the buses, and every source's units are mirrored through the centre of the array, so each source sees the mean of the added drop, as the array does. In the table below, fed stands for both fed cases. dV_k in uV and error_k in LSB. A positive dV means the source's units sit above the average and conduct less. The replica's error is given in LSB of its 32 units.

| Net | dV, fed, nominal | Error | dV, held, nominal | Error | dV, fed, maximum | Error |
|---|---|---|---|---|---|---|
| u0 | 5.8 | 0.0025 | -0.2 | -0.0001 | 7.2 | 0.0031 |
| u1 | 4.8 | 0.0021 | 0.1 | 0.0001 | 6.1 | 0.0026 |
| u2 | 2.4 | 0.0010 | 1.8 | 0.0007 | 3.3 | 0.0014 |
| u3 | -0.1 | -0.0001 | -0.8 | -0.0003 | 0.2 | 0.0001 |
| u4 | -2.8 | -0.0012 | 0.2 | 0.0001 | -3.6 | -0.0015 |
| u5 | -1.1 | -0.0005 | -1.8 | -0.0008 | -1.2 | -0.0005 |
| u6 | -1.9 | -0.0008 | -0.8 | -0.0003 | -2.3 | -0.0010 |
| u7 | 1.1 | 0.0005 | -0.2 | -0.0001 | 1.1 | 0.0005 |
| u8 | -2.1 | -0.0009 | -0.2 | -0.0001 | -2.4 | -0.0010 |
| u9 | -3.5 | -0.0015 | 0.3 | 0.0001 | -4.1 | -0.0018 |
| u10 | -4.2 | -0.0018 | 1.4 | 0.0006 | -5.5 | -0.0023 |
| u11 | -4.1 | -0.0017 | 0.1 | 0.0000 | -4.7 | -0.0020 |
| u12 | -2.5 | -0.0011 | 0.7 | 0.0003 | -3.1 | -0.0013 |
| u13 | -2.6 | -0.0011 | 0.3 | 0.0001 | -3.0 | -0.0013 |
| u14 | -5.0 | -0.0021 | 0.6 | 0.0002 | -6.1 | -0.0026 |
| b0 | 117.5 | 0.0008 | 11.1 | 0.0001 | 137.9 | 0.0009 |
| b1 | 13.2 | 0.0002 | 6.0 | 0.0001 | 15.3 | 0.0002 |
| b2 | 86.0 | 0.0023 | -5.1 | -0.0001 | 100.0 | 0.0027 |
| b3 | 32.6 | 0.0017 | 4.7 | 0.0003 | 37.3 | 0.0020 |
| b4 | 10.5 | 0.0011 | -2.4 | -0.0003 | 12.0 | 0.0013 |
| b5 | 2.8 | 0.0006 | -3.2 | -0.0007 | 3.0 | 0.0006 |
| rep | 1.3 | 0.0003 | -2.8 | -0.0006 | 1.1 | 0.0002 |

The worst source is 0.0031 LSB (u0, maximum resistance, buses fed at one end or both ends), 16 times below the 0.05 LSB rule. Every source's units are point-symmetric about the centre, so the sources average nearly the same part of the drop. Each unary source holds only 7 to 14 columns, so it averages less of the drop along the rows than a net spread over the whole core, and the unary sources see up to 7.2 uV. Bits 0 and 2 see the largest dV but have the least weight.

The test tests/test_layout.py checks the rule on the drawn mesh in all three feed cases at maximum resistance, checks that the one-end feed raises the drop 3.37 times (within 1 %) at nominal resistance and moves no source, and checks the network solver against a resistor ladder with a known answer.
