# Static drop on the array's vss mesh

Every unit of tubsteer_array conducts 1.222 uA whatever the code, 1.289 mA for the 1055 units, so the drop along the vss mesh is static and acts on the bits as a fixed mismatch. A unit whose source sits dV above the others loses 2 dV/Vov of its current, so bit k is off by

    error_k = 2^k x 2 dV_k / Vov   (LSB)

where dV_k is the mean source voltage of the bit's units less the mean over all 1023 bit units, and Vov = 0.3 V. Every bit must stay below 0.05 LSB.

No simulation sees this drop. The extraction is capacitance only (parasitics = "c"), so the extracted netlist ties every source straight to the vss port. The drop is calculated by hand from the drawn geometry with `make vss-drop` (layout/vss_drop.py), which reads the placement and the mesh dimensions from the layout script.

## Mesh

Each row of sites has a metal-1 rail over its substrate tap. The rail is 0.7 um wide over the first 5.5 um of each 20 um site, where the stacks land, and 0.3 um wide under the bit-line tracks. In every second column (0, 2, ..., 34) a via stack on every row joins the rail to a metal-4 strap 2.8 um wide that runs the height of the array. The straps end on two metal-4 buses 5 um wide and 700 um long, one above the array and one below the bit-line trunks.

| Element | Drawing | Squares or cuts | Nominal | Maximum |
|---|---|---|---|---|
| Rail, one site | met1, 5.5 um at 0.7 um and 14.5 um at 0.3 um | 56.2 sq | 7.02 ohm | 8.15 ohm |
| Stack, rail to strap | via1, via2, via3 | 10, 4, 4 cuts | 2.16 ohm | 5.50 ohm |
| Strap, one row | met4, 4 um at 2.8 um | 1.43 sq | 0.067 ohm | 0.080 ohm |
| Strap, bottom row to bus | met4, 19.35 um at 2.8 um | 6.91 sq | 0.325 ohm | 0.387 ohm |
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

Feeding from the right ends gives the same bit errors as from the left, because the placement is mirrored about the vertical axis.

## Results

The figures are from `make vss-drop` on the sources of commit 7041d4f, whose drawing is that of commit c9b439a. They are a hand calculation on the drawn geometry of the extracted layout's mesh, and no simulation made them. The source voltage of the units spans:

| Feed | Nominal | Maximum |
|---|---|---|
| Buses fed at their left ends | 142 to 1465 uV | 191 to 1742 uV |
| Buses fed at both ends | 77 to 431 uV | 104 to 518 uV |
| Buses held along their length | 9.9 to 40.1 uV | 17.6 to 54.8 uV |

Fed from one end, the buses give the largest drop: the highest source voltage is 3.4 times that of the buses fed at both ends. The bit errors do not change with it: every dV_k of the one-end case agrees with the both-ends case within 0.01 uV. Removing the feed at the right ends adds a drop that grows nearly linearly along the buses, and every bit's units are mirrored through the centre of the array, so each bit sees the mean of the added drop, as the array does. In the table below, fed stands for both fed cases. dV_k in uV and error_k in LSB. A positive dV means the bit's units sit above the average and conduct less. The replica's error is given in LSB of its 32 units.

| Net | dV, fed, nominal | Error | dV, held, nominal | Error | dV, fed, maximum | Error |
|---|---|---|---|---|---|---|
| b0 | 117.7 | 0.0008 | 10.7 | 0.0001 | 138.4 | 0.0009 |
| b1 | -120.2 | -0.0016 | 5.9 | 0.0001 | -140.9 | -0.0019 |
| b2 | -36.0 | -0.0010 | 3.0 | 0.0001 | -42.0 | -0.0011 |
| b3 | 29.9 | 0.0016 | 6.6 | 0.0004 | 35.0 | 0.0019 |
| b4 | 6.1 | 0.0007 | -1.0 | -0.0001 | 7.0 | 0.0008 |
| b5 | 4.8 | 0.0010 | 0.0 | 0.0000 | 5.6 | 0.0012 |
| b6 | -0.6 | -0.0003 | -0.2 | -0.0001 | -0.6 | -0.0003 |
| b7 | 0.2 | 0.0001 | -0.5 | -0.0005 | 0.1 | 0.0001 |
| b8 | -0.3 | -0.0006 | 0.3 | 0.0005 | -0.3 | -0.0006 |
| b9 | -0.2 | -0.0008 | -0.1 | -0.0005 | -0.3 | -0.0010 |
| rep | 1.6 | 0.0004 | -3.0 | -0.0006 | 2.1 | 0.0004 |

The worst bit is 0.0019 LSB (b1 and b3, maximum resistance, buses fed at one end or both ends), 26 times below the 0.05 LSB rule. The placement keeps every bit's units point-symmetric and spread over all radii, so the bits average nearly the same part of the drop. Bit 0 and bit 1 see the largest dV but have the least weight.

The test tests/test_layout.py checks the rule on the drawn mesh in all three feed cases at maximum resistance, checks that the one-end feed raises the drop 3.4 times and moves no bit, and checks the network solver against a resistor ladder with a known answer.
