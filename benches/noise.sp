Tubsteer output noise estimate at codes 0, 511 and 1023
.param code=0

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

* switch gates held at the bits of code
vdp_t0 dp_t0 0 {vdd*(floor(code/64) > 0 ? 1 : 0)}
vdn_t0 dn_t0 0 {vdd*(1 - (floor(code/64) > 0 ? 1 : 0))}
vdp_t1 dp_t1 0 {vdd*(floor(code/64) > 1 ? 1 : 0)}
vdn_t1 dn_t1 0 {vdd*(1 - (floor(code/64) > 1 ? 1 : 0))}
vdp_t2 dp_t2 0 {vdd*(floor(code/64) > 2 ? 1 : 0)}
vdn_t2 dn_t2 0 {vdd*(1 - (floor(code/64) > 2 ? 1 : 0))}
vdp_t3 dp_t3 0 {vdd*(floor(code/64) > 3 ? 1 : 0)}
vdn_t3 dn_t3 0 {vdd*(1 - (floor(code/64) > 3 ? 1 : 0))}
vdp_t4 dp_t4 0 {vdd*(floor(code/64) > 4 ? 1 : 0)}
vdn_t4 dn_t4 0 {vdd*(1 - (floor(code/64) > 4 ? 1 : 0))}
vdp_t5 dp_t5 0 {vdd*(floor(code/64) > 5 ? 1 : 0)}
vdn_t5 dn_t5 0 {vdd*(1 - (floor(code/64) > 5 ? 1 : 0))}
vdp_t6 dp_t6 0 {vdd*(floor(code/64) > 6 ? 1 : 0)}
vdn_t6 dn_t6 0 {vdd*(1 - (floor(code/64) > 6 ? 1 : 0))}
vdp_t7 dp_t7 0 {vdd*(floor(code/64) > 7 ? 1 : 0)}
vdn_t7 dn_t7 0 {vdd*(1 - (floor(code/64) > 7 ? 1 : 0))}
vdp_t8 dp_t8 0 {vdd*(floor(code/64) > 8 ? 1 : 0)}
vdn_t8 dn_t8 0 {vdd*(1 - (floor(code/64) > 8 ? 1 : 0))}
vdp_t9 dp_t9 0 {vdd*(floor(code/64) > 9 ? 1 : 0)}
vdn_t9 dn_t9 0 {vdd*(1 - (floor(code/64) > 9 ? 1 : 0))}
vdp_t10 dp_t10 0 {vdd*(floor(code/64) > 10 ? 1 : 0)}
vdn_t10 dn_t10 0 {vdd*(1 - (floor(code/64) > 10 ? 1 : 0))}
vdp_t11 dp_t11 0 {vdd*(floor(code/64) > 11 ? 1 : 0)}
vdn_t11 dn_t11 0 {vdd*(1 - (floor(code/64) > 11 ? 1 : 0))}
vdp_t12 dp_t12 0 {vdd*(floor(code/64) > 12 ? 1 : 0)}
vdn_t12 dn_t12 0 {vdd*(1 - (floor(code/64) > 12 ? 1 : 0))}
vdp_t13 dp_t13 0 {vdd*(floor(code/64) > 13 ? 1 : 0)}
vdn_t13 dn_t13 0 {vdd*(1 - (floor(code/64) > 13 ? 1 : 0))}
vdp_t14 dp_t14 0 {vdd*(floor(code/64) > 14 ? 1 : 0)}
vdn_t14 dn_t14 0 {vdd*(1 - (floor(code/64) > 14 ? 1 : 0))}
vdp_b0 dp_b0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vdn_b0 dn_b0 0 {vdd*(1 - (floor(code/1) - 2*floor(code/2)))}
vdp_b1 dp_b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vdn_b1 dn_b1 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
vdp_b2 dp_b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vdn_b2 dn_b2 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
vdp_b3 dp_b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vdn_b3 dn_b3 0 {vdd*(1 - (floor(code/8) - 2*floor(code/16)))}
vdp_b4 dp_b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vdn_b4 dn_b4 0 {vdd*(1 - (floor(code/16) - 2*floor(code/32)))}
vdp_b5 dp_b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vdn_b5 dn_b5 0 {vdd*(1 - (floor(code/32) - 2*floor(code/64)))}

* loads as in the whole-DAC harness, with a sense source in each. vprobe is also the
* input of the noise analysis, which leaves the operating point as it is
vprobe avdd loadp dc 0 ac 1
vsensen avdd loadn 0
xrloadp loadp outp sky130_fd_pr__res_generic_po w=4 l=8.18
xrloadn loadn outn sky130_fd_pr__res_generic_po w=4 l=8.18
xcloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* klu gives wrong noise, so the sparse solver is forced
.option sparse

.control
set wr_singlescale
set wr_vecnames
foreach code 0 511 1023
  alterparam code = $code
  reset
  op
  * a failed operating point leaves no vector, and the error voids the run
  let vdiff = v(outn) - v(outp)
  let drop_p = v(avdd) - v(outp)
  let drop_n = v(avdd) - v(outn)
  let current_p = i(vprobe)
  let current_n = i(vsensen)
  let temp_c = @rtie[temp]
  print vdiff drop_p drop_n current_p current_n temp_c > noise_op_code{$code}.txt

  * 5 Hz times 10^(k/20) lands on 50 MHz at k = 140; the stop lies a little above it
  * so that rounding cannot drop that point
  noise v(outn,outp) vprobe dec 20 5 50.1meg 1
  print all > noise_total_code{$code}.txt
  setplot previous
  wrdata noise_density_code{$code}.txt onoise_spectrum
end
.endc
.end
