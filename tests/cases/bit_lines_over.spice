* b1 totals 1.05 pF, b0 0.45 pF
.subckt lines vss vbn b0 b1
Cw0 b0 b1 1.5e-13
Cw1 b0 vss 3e-13
Cw2 b1 vbn 4e-13
Cw3 b1 vss 5e-13
.ends lines
