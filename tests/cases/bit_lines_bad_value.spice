* a value that is not a number
.subckt lines vss vbn b0 b1
Cw0 b0 b1 1.5e-13
Cw1 b0 vss 3x-13
.ends lines
