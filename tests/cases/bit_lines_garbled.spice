* the second capacitor lost its value
.subckt lines vss vbn b0 b1
Cw0 b0 b1 1.5e-13
Cw1 b0 vss
Cw2 b1 vbn 4e-13
.ends lines
