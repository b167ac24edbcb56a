<!-- written by python/tubsteer/yields.py (make yield); edit that, not this file -->

# Yield over 300 mismatch seeds

Run: `make yield` on the sources of 1ed4952 with uncommitted changes. Seeds 1 to 8 take their own bit currents and output conductances from a DC run of the extracted array with mismatch (bench model_units); seeds 9 to 300 draw all 1023 unit currents with the relative sigma of those eight runs, and each bit carries its units' sum times the no-mismatch run's ratio of bit to units. DNL and INL are the model's static levels and SFDR is the specification's tone played through the real-number model, whose timing comes from the no-mismatch model bench at the same corner. Every figure here is from the model.

| Corner | Unit sigma | Figure | Limit | Mean | Sigma | Worst | Yield |
|---|---|---|---|---|---|---|---|
| tt | 0.380 % | DNL | at most 0.8 LSB | 0.129 | 0.063 | 0.341 | 100.0 % |
| tt | 0.380 % | INL | at most 1 LSB | 0.100 | 0.036 | 0.224 | 100.0 % |
| tt | 0.380 % | SFDR | at least 60 dB | 69.550 | 0.203 | 68.482 | 100.0 % |
| ss | 0.453 % | DNL | at most 0.8 LSB | 0.153 | 0.074 | 0.393 | 100.0 % |
| ss | 0.453 % | INL | at most 1 LSB | 0.119 | 0.043 | 0.260 | 100.0 % |
| ss | 0.453 % | SFDR | at least 60 dB | 69.098 | 0.564 | 66.835 | 100.0 % |
| ff | 0.315 % | DNL | at most 0.8 LSB | 0.109 | 0.053 | 0.294 | 100.0 % |
| ff | 0.315 % | INL | at most 1 LSB | 0.086 | 0.031 | 0.193 | 100.0 % |
| ff | 0.315 % | SFDR | at least 60 dB | 69.421 | 0.179 | 68.419 | 100.0 % |

## Agreement with the static rows

For seeds 1 to 8 the model's DNL and INL must agree with the static bench of the same sample within 0.02 LSB.

| Corner | Seed | DNL, model | DNL, static | INL, model | INL, static | Largest difference |
|---|---|---|---|---|---|---|
| tt | 1 | 0.2372 | 0.2377 | 0.1578 | 0.1580 | 0.0005 |
| tt | 2 | 0.0649 | 0.0649 | 0.0562 | 0.0561 | 0.0001 |
| tt | 3 | 0.2446 | 0.2441 | 0.1409 | 0.1407 | 0.0004 |
| tt | 4 | 0.1048 | 0.1049 | 0.0860 | 0.0861 | 0.0002 |
| tt | 5 | 0.0785 | 0.0783 | 0.0666 | 0.0664 | 0.0001 |
| tt | 6 | 0.1180 | 0.1178 | 0.0852 | 0.0852 | 0.0001 |
| tt | 7 | 0.0577 | 0.0577 | 0.0373 | 0.0373 | 0.0000 |
| tt | 8 | 0.1195 | 0.1196 | 0.0848 | 0.0849 | 0.0002 |
| ss | 1 | 0.2734 | 0.2735 | 0.1827 | 0.1828 | 0.0001 |
| ss | 2 | 0.0747 | 0.0747 | 0.0708 | 0.0708 | 0.0000 |
| ss | 3 | 0.3028 | 0.3027 | 0.1686 | 0.1686 | 0.0001 |
| ss | 4 | 0.1182 | 0.1182 | 0.0972 | 0.0972 | 0.0000 |
| ss | 5 | 0.1017 | 0.1017 | 0.0825 | 0.0825 | 0.0000 |
| ss | 6 | 0.1555 | 0.1557 | 0.1052 | 0.1052 | 0.0002 |
| ss | 7 | 0.0682 | 0.0682 | 0.0472 | 0.0472 | 0.0000 |
| ss | 8 | 0.1563 | 0.1567 | 0.1081 | 0.1082 | 0.0004 |
| ff | 1 | 0.2078 | 0.2087 | 0.1388 | 0.1393 | 0.0009 |
| ff | 2 | 0.0556 | 0.0554 | 0.0437 | 0.0433 | 0.0003 |
| ff | 3 | 0.1922 | 0.1913 | 0.1161 | 0.1158 | 0.0009 |
| ff | 4 | 0.0982 | 0.0986 | 0.0792 | 0.0796 | 0.0004 |
| ff | 5 | 0.0590 | 0.0588 | 0.0523 | 0.0520 | 0.0002 |
| ff | 6 | 0.0878 | 0.0874 | 0.0694 | 0.0693 | 0.0005 |
| ff | 7 | 0.0499 | 0.0501 | 0.0354 | 0.0358 | 0.0005 |
| ff | 8 | 0.0880 | 0.0881 | 0.0652 | 0.0651 | 0.0001 |

The largest difference is 0.0009 LSB, so the 0.02 LSB agreement is met.

![DNL and INL over 300 seeds](plots/yield.png)
