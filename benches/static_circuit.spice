* static testbench circuit: bias, array, switch cells and loads, switch gates dp0 to dn9
* driven by the deck that includes it. The array configuration lists the array alone,
* so the bias and switch cells are included here; the whole-DAC configuration supplies its own.
.include cells/tubsteer_bias.spice
.include cells/tubsteer_switch.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vref_supply ref_top 0 {vdd}
iref ref_top iref 39.10u

xbias avdd 0 iref vbn vbl vbc rep tubsteer_bias
rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20
xarray 0 vbn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rep tubsteer_array

xswitch0 dvdd 0 b0 dp0 dn0 vbl vbc outp outn tubsteer_switch weight=1
xswitch1 dvdd 0 b1 dp1 dn1 vbl vbc outp outn tubsteer_switch weight=2
xswitch2 dvdd 0 b2 dp2 dn2 vbl vbc outp outn tubsteer_switch weight=4
xswitch3 dvdd 0 b3 dp3 dn3 vbl vbc outp outn tubsteer_switch weight=8
xswitch4 dvdd 0 b4 dp4 dn4 vbl vbc outp outn tubsteer_switch weight=16
xswitch5 dvdd 0 b5 dp5 dn5 vbl vbc outp outn tubsteer_switch weight=32
xswitch6 dvdd 0 b6 dp6 dn6 vbl vbc outp outn tubsteer_switch weight=64
xswitch7 dvdd 0 b7 dp7 dn7 vbl vbc outp outn tubsteer_switch weight=128
xswitch8 dvdd 0 b8 dp8 dn8 vbl vbc outp outn tubsteer_switch weight=256
xswitch9 dvdd 0 b9 dp9 dn9 vbl vbc outp outn tubsteer_switch weight=512

xrloadp avdd outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrloadn avdd outn sky130_fd_pr__res_generic_po w=4 l=8.18

* device bypass skips the units whose terminals did not move, which halves the
* sweep; DNL and INL of a sample agreed to seven digits with and without it.
* gmin 1e-10 keeps the cold corner out of gmin stepping when a bit turns off;
* it moved the levels of 128 codes at ss by at most 0.0015 LSB, as an offset
.option bypass=1 gmin=1e-10
