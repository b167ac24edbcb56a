* static testbench circuit: bias, array, switch cells and loads, switch gates dp_t0 to dn_b5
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
xarray 0 vbn line_t0 line_t1 line_t2 line_t3 line_t4 line_t5 line_t6 line_t7 line_t8 line_t9 line_t10 line_t11 line_t12 line_t13 line_t14 line_b0 line_b1 line_b2 line_b3 line_b4 line_b5 rep tubsteer_array

xswitch_t0 dvdd 0 line_t0 dp_t0 dn_t0 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t1 dvdd 0 line_t1 dp_t1 dn_t1 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t2 dvdd 0 line_t2 dp_t2 dn_t2 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t3 dvdd 0 line_t3 dp_t3 dn_t3 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t4 dvdd 0 line_t4 dp_t4 dn_t4 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t5 dvdd 0 line_t5 dp_t5 dn_t5 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t6 dvdd 0 line_t6 dp_t6 dn_t6 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t7 dvdd 0 line_t7 dp_t7 dn_t7 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t8 dvdd 0 line_t8 dp_t8 dn_t8 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t9 dvdd 0 line_t9 dp_t9 dn_t9 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t10 dvdd 0 line_t10 dp_t10 dn_t10 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t11 dvdd 0 line_t11 dp_t11 dn_t11 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t12 dvdd 0 line_t12 dp_t12 dn_t12 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t13 dvdd 0 line_t13 dp_t13 dn_t13 vbl vbc outp outn tubsteer_switch weight=64
xswitch_t14 dvdd 0 line_t14 dp_t14 dn_t14 vbl vbc outp outn tubsteer_switch weight=64
xswitch_b0 dvdd 0 line_b0 dp_b0 dn_b0 vbl vbc outp outn tubsteer_switch weight=1
xswitch_b1 dvdd 0 line_b1 dp_b1 dn_b1 vbl vbc outp outn tubsteer_switch weight=2
xswitch_b2 dvdd 0 line_b2 dp_b2 dn_b2 vbl vbc outp outn tubsteer_switch weight=4
xswitch_b3 dvdd 0 line_b3 dp_b3 dn_b3 vbl vbc outp outn tubsteer_switch weight=8
xswitch_b4 dvdd 0 line_b4 dp_b4 dn_b4 vbl vbc outp outn tubsteer_switch weight=16
xswitch_b5 dvdd 0 line_b5 dp_b5 dn_b5 vbl vbc outp outn tubsteer_switch weight=32

xrloadp avdd outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrloadn avdd outn sky130_fd_pr__res_generic_po w=4 l=8.18

* device bypass skips the units whose terminals did not move, which halves the
* sweep; DNL and INL of a sample agreed to seven digits with and without it.
* Where op ends with the bias off, the decks that include this run without it.
* gmin 1e-10 keeps the cold corner out of gmin stepping when a bit turns off;
* it moved the levels of 128 codes at ss by at most 0.0015 LSB, as an offset
.option bypass=1 gmin=1e-10
