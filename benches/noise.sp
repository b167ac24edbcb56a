Tubsteer output noise estimate at codes 0, 511 and 1023
.param code=0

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

* switch gates held at the bits of code
vdp0 dp0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vdn0 dn0 0 {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vdp1 dp1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vdn1 dn1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vdp2 dp2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vdn2 dn2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vdp3 dp3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vdn3 dn3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vdp4 dp4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vdn4 dn4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vdp5 dp5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vdn5 dn5 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
vdp6 dp6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vdn6 dn6 0 {vdd*(1 - floor(code/64) + 2*floor(code/128))}
vdp7 dp7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vdn7 dn7 0 {vdd*(1 - floor(code/128) + 2*floor(code/256))}
vdp8 dp8 0 {vdd*(floor(code/256) - 2*floor(code/512))}
vdn8 dn8 0 {vdd*(1 - floor(code/256) + 2*floor(code/512))}
vdp9 dp9 0 {vdd*(floor(code/512) - 2*floor(code/1024))}
vdn9 dn9 0 {vdd*(1 - floor(code/512) + 2*floor(code/1024))}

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
