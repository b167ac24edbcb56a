<!-- written by python/tubsteer/yields.py (make yield); edit that, not this file -->

# Yield over 300 mismatch seeds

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

## Agreement with the static rows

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
