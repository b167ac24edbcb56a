* Tubsteer, 10-bit binary-weighted current-steering DAC with CRR switch cells

.subckt tubsteer avdd dvdd vss iref clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 outp outn

xbias avdd vss iref vbn vbl vbc rep tubsteer_bias
rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20 $ diode wire to the array gates, about 5 ohm
xarray vss vbn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rep tubsteer_array
xclock dvdd vss clk lclk lclkb tubsteer_clock_driver

* one slice a bit: input buffer, latch, switch cell
xbuffer0 dvdd vss d0 dl0 tubsteer_input_buffer
xlatch0 dvdd vss lclk lclkb dl0 dp0 dn0 tubsteer_latch
xswitch0 dvdd vss b0 dp0 dn0 vbl vbc outp outn tubsteer_switch weight=1
xbuffer1 dvdd vss d1 dl1 tubsteer_input_buffer
xlatch1 dvdd vss lclk lclkb dl1 dp1 dn1 tubsteer_latch
xswitch1 dvdd vss b1 dp1 dn1 vbl vbc outp outn tubsteer_switch weight=2
xbuffer2 dvdd vss d2 dl2 tubsteer_input_buffer
xlatch2 dvdd vss lclk lclkb dl2 dp2 dn2 tubsteer_latch
xswitch2 dvdd vss b2 dp2 dn2 vbl vbc outp outn tubsteer_switch weight=4
xbuffer3 dvdd vss d3 dl3 tubsteer_input_buffer
xlatch3 dvdd vss lclk lclkb dl3 dp3 dn3 tubsteer_latch
xswitch3 dvdd vss b3 dp3 dn3 vbl vbc outp outn tubsteer_switch weight=8
xbuffer4 dvdd vss d4 dl4 tubsteer_input_buffer
xlatch4 dvdd vss lclk lclkb dl4 dp4 dn4 tubsteer_latch
xswitch4 dvdd vss b4 dp4 dn4 vbl vbc outp outn tubsteer_switch weight=16
xbuffer5 dvdd vss d5 dl5 tubsteer_input_buffer
xlatch5 dvdd vss lclk lclkb dl5 dp5 dn5 tubsteer_latch
xswitch5 dvdd vss b5 dp5 dn5 vbl vbc outp outn tubsteer_switch weight=32
xbuffer6 dvdd vss d6 dl6 tubsteer_input_buffer
xlatch6 dvdd vss lclk lclkb dl6 dp6 dn6 tubsteer_latch
xswitch6 dvdd vss b6 dp6 dn6 vbl vbc outp outn tubsteer_switch weight=64
xbuffer7 dvdd vss d7 dl7 tubsteer_input_buffer
xlatch7 dvdd vss lclk lclkb dl7 dp7 dn7 tubsteer_latch
xswitch7 dvdd vss b7 dp7 dn7 vbl vbc outp outn tubsteer_switch weight=128
xbuffer8 dvdd vss d8 dl8 tubsteer_input_buffer
xlatch8 dvdd vss lclk lclkb dl8 dp8 dn8 tubsteer_latch
xswitch8 dvdd vss b8 dp8 dn8 vbl vbc outp outn tubsteer_switch weight=256
xbuffer9 dvdd vss d9 dl9 tubsteer_input_buffer
xlatch9 dvdd vss lclk lclkb dl9 dp9 dn9 tubsteer_latch
xswitch9 dvdd vss b9 dp9 dn9 vbl vbc outp outn tubsteer_switch weight=512

* estimated wire loads at 0.12 fF/um; the bit lines and rep come with the extracted array
cwire_vbc vbc vss 48.0f  $ 400 um along the switch row
cwire_vbl vbl vss 48.0f  $ 400 um along the switch row
cwire_outp outp vss 60.0f  $ 500 um to the pad
cwire_outn outn vss 60.0f  $ 500 um to the pad
cwire_lclk lclk vss 120.0f  $ 1 mm matched tree to ten latches
cwire_lclkb lclkb vss 120.0f  $ 1 mm matched tree to ten latches
cwire_dp0 dp0 vss 3.6f  $ 30 um latch to switch
cwire_dn0 dn0 vss 3.6f  $ 30 um latch to switch
cwire_dp1 dp1 vss 3.6f  $ 30 um latch to switch
cwire_dn1 dn1 vss 3.6f  $ 30 um latch to switch
cwire_dp2 dp2 vss 3.6f  $ 30 um latch to switch
cwire_dn2 dn2 vss 3.6f  $ 30 um latch to switch
cwire_dp3 dp3 vss 3.6f  $ 30 um latch to switch
cwire_dn3 dn3 vss 3.6f  $ 30 um latch to switch
cwire_dp4 dp4 vss 3.6f  $ 30 um latch to switch
cwire_dn4 dn4 vss 3.6f  $ 30 um latch to switch
cwire_dp5 dp5 vss 3.6f  $ 30 um latch to switch
cwire_dn5 dn5 vss 3.6f  $ 30 um latch to switch
cwire_dp6 dp6 vss 3.6f  $ 30 um latch to switch
cwire_dn6 dn6 vss 3.6f  $ 30 um latch to switch
cwire_dp7 dp7 vss 3.6f  $ 30 um latch to switch
cwire_dn7 dn7 vss 3.6f  $ 30 um latch to switch
cwire_dp8 dp8 vss 3.6f  $ 30 um latch to switch
cwire_dn8 dn8 vss 3.6f  $ 30 um latch to switch
cwire_dp9 dp9 vss 3.6f  $ 30 um latch to switch
cwire_dn9 dn9 vss 3.6f  $ 30 um latch to switch
cwire_dl0 dl0 vss 12.0f  $ 100 um buffer to latch
cwire_dl1 dl1 vss 12.0f  $ 100 um buffer to latch
cwire_dl2 dl2 vss 12.0f  $ 100 um buffer to latch
cwire_dl3 dl3 vss 12.0f  $ 100 um buffer to latch
cwire_dl4 dl4 vss 12.0f  $ 100 um buffer to latch
cwire_dl5 dl5 vss 12.0f  $ 100 um buffer to latch
cwire_dl6 dl6 vss 12.0f  $ 100 um buffer to latch
cwire_dl7 dl7 vss 12.0f  $ 100 um buffer to latch
cwire_dl8 dl8 vss 12.0f  $ 100 um buffer to latch
cwire_dl9 dl9 vss 12.0f  $ 100 um buffer to latch

.ends tubsteer
