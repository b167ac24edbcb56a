.subckt tubsteer_decoupling avdd dvdd vss

* each supply reaches the chip through its own pin and the vss pin, a loop of
* L = 2 x 2 nH = 4 nH and R = 2 x 0.1 ohm = 0.2 ohm. A bare 600 pF on dvdd would
* ring at 1/(2 pi sqrt(4 nH x 600 pF)) = 103 MHz, on the clock, with
* Q = sqrt(4 nH / 600 pF) / 0.2 ohm = 2.6 ohm / 0.2 ohm = 13. Each supply therefore
* has a direct capacitor C against the ripple and a damping branch of 2 C behind
* R = 0.91 sqrt(L/C), the optimum for that ratio, which keeps the peak near 2 sqrt(L/C).
* dvdd: C = 200 pF, sqrt(L/C) = 4.5 ohm, R = 4.0 ohm. The tone draws 2.3 pC a clock
* from dvdd (0.418 mW at tt), 3.9 mV on 600 pF.
* avdd: C = 100 pF, sqrt(L/C) = 6.3 ohm, R = 5.8 ohm. It carries only the bias, and
* ties avdd to vss at the chip.
* decoupling bench at tt: 593 pF on dvdd, peak 5.3 ohm at 107 MHz (Q = 5.3 / 2.6 = 2.1);
* 297 pF on avdd, peak 6.0 ohm at 245 MHz (Q = 1.6). R from 3 to 6 ohm moves the
* dvdd peak by less than 0.1 ohm.

* nfet in inversion, gate on the supply: 8 fF/um2, four times the MIM capacitor's,
* and its channel resistance at l = 5 um stays well under 1 ohm. Fingers of 50 um
* keep every device inside the kit's bins.

* dvdd
xdvdd_direct vss dvdd vss vss sky130_fd_pr__nfet_01v8 w=5000 l=5 nf=100 ad=725 as=725 pd=5029 ps=5029 $ 200 pf
xdvdd_damped damp_dvdd dvdd damp_dvdd vss sky130_fd_pr__nfet_01v8 w=10000 l=5 nf=200 ad=1450 as=1450 pd=10058 ps=10058 $ 400 pf
xdvdd_damping damp_dvdd vss sky130_fd_pr__res_generic_po w=24 l=2 $ 4.0 ohm

* avdd
xavdd_direct vss avdd vss vss sky130_fd_pr__nfet_01v8 w=2500 l=5 nf=50 ad=362.5 as=362.5 pd=2514.5 ps=2514.5 $ 100 pf
xavdd_damped damp_avdd avdd damp_avdd vss sky130_fd_pr__nfet_01v8 w=5000 l=5 nf=100 ad=725 as=725 pd=5029 ps=5029 $ 200 pf
xavdd_damping damp_avdd vss sky130_fd_pr__res_generic_po w=25 l=3 $ 5.8 ohm
.ends tubsteer_decoupling
