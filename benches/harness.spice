* whole-DAC testbench surroundings: supplies, reference, source impedance, loads

* supplies; vref_supply feeds only the reference current so its power is counted apart
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}

* bench reference current, 32 x 1.2219 uA, fixed over corners
iref ref_top iref 39.10u

* clock through the 1 kohm output of a small standard cell
rclk clk_src clk 1k

* output loads: 100 ohm of poly to avdd and 2 pF on each side
xrloadp avdd outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrloadn avdd outn sky130_fd_pr__res_generic_po w=4 l=8.18
xcloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
