* Tubsteer core, 10-bit current-steering DAC: fifteen unary sources and six binary bits with CRR switch cells

.subckt tubsteer_core avdd dvdd vss iref clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 outp outn

xbias avdd vss iref vbn vbl vbc rep tubsteer_bias
rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20 $ diode wire to the array gates, about 5 ohm
xarray vss vbn line_t0 line_t1 line_t2 line_t3 line_t4 line_t5 line_t6 line_t7 line_t8 line_t9 line_t10 line_t11 line_t12 line_t13 line_t14 line_b0 line_b1 line_b2 line_b3 line_b4 line_b5 rep tubsteer_array
xclock dvdd vss clk lclk lclkb tubsteer_clock_driver
xdecoupling avdd dvdd vss tubsteer_decoupling

* one slice a source: input buffer, latch, switch cell. lclk and lclkb are swapped at
* the latch ports, so each master is transparent while clk is high and the switches
* move after the falling edge, half a period after the decoder's outputs change
xbuffer_t0 dvdd vss t0 dl_t0 tubsteer_input_buffer
xlatch_t0 dvdd vss lclkb lclk dl_t0 dp_t0 dn_t0 tubsteer_latch
xswitch_t0 dvdd vss line_t0 dp_t0 dn_t0 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t1 dvdd vss t1 dl_t1 tubsteer_input_buffer
xlatch_t1 dvdd vss lclkb lclk dl_t1 dp_t1 dn_t1 tubsteer_latch
xswitch_t1 dvdd vss line_t1 dp_t1 dn_t1 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t2 dvdd vss t2 dl_t2 tubsteer_input_buffer
xlatch_t2 dvdd vss lclkb lclk dl_t2 dp_t2 dn_t2 tubsteer_latch
xswitch_t2 dvdd vss line_t2 dp_t2 dn_t2 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t3 dvdd vss t3 dl_t3 tubsteer_input_buffer
xlatch_t3 dvdd vss lclkb lclk dl_t3 dp_t3 dn_t3 tubsteer_latch
xswitch_t3 dvdd vss line_t3 dp_t3 dn_t3 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t4 dvdd vss t4 dl_t4 tubsteer_input_buffer
xlatch_t4 dvdd vss lclkb lclk dl_t4 dp_t4 dn_t4 tubsteer_latch
xswitch_t4 dvdd vss line_t4 dp_t4 dn_t4 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t5 dvdd vss t5 dl_t5 tubsteer_input_buffer
xlatch_t5 dvdd vss lclkb lclk dl_t5 dp_t5 dn_t5 tubsteer_latch
xswitch_t5 dvdd vss line_t5 dp_t5 dn_t5 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t6 dvdd vss t6 dl_t6 tubsteer_input_buffer
xlatch_t6 dvdd vss lclkb lclk dl_t6 dp_t6 dn_t6 tubsteer_latch
xswitch_t6 dvdd vss line_t6 dp_t6 dn_t6 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t7 dvdd vss t7 dl_t7 tubsteer_input_buffer
xlatch_t7 dvdd vss lclkb lclk dl_t7 dp_t7 dn_t7 tubsteer_latch
xswitch_t7 dvdd vss line_t7 dp_t7 dn_t7 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t8 dvdd vss t8 dl_t8 tubsteer_input_buffer
xlatch_t8 dvdd vss lclkb lclk dl_t8 dp_t8 dn_t8 tubsteer_latch
xswitch_t8 dvdd vss line_t8 dp_t8 dn_t8 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t9 dvdd vss t9 dl_t9 tubsteer_input_buffer
xlatch_t9 dvdd vss lclkb lclk dl_t9 dp_t9 dn_t9 tubsteer_latch
xswitch_t9 dvdd vss line_t9 dp_t9 dn_t9 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t10 dvdd vss t10 dl_t10 tubsteer_input_buffer
xlatch_t10 dvdd vss lclkb lclk dl_t10 dp_t10 dn_t10 tubsteer_latch
xswitch_t10 dvdd vss line_t10 dp_t10 dn_t10 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t11 dvdd vss t11 dl_t11 tubsteer_input_buffer
xlatch_t11 dvdd vss lclkb lclk dl_t11 dp_t11 dn_t11 tubsteer_latch
xswitch_t11 dvdd vss line_t11 dp_t11 dn_t11 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t12 dvdd vss t12 dl_t12 tubsteer_input_buffer
xlatch_t12 dvdd vss lclkb lclk dl_t12 dp_t12 dn_t12 tubsteer_latch
xswitch_t12 dvdd vss line_t12 dp_t12 dn_t12 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t13 dvdd vss t13 dl_t13 tubsteer_input_buffer
xlatch_t13 dvdd vss lclkb lclk dl_t13 dp_t13 dn_t13 tubsteer_latch
xswitch_t13 dvdd vss line_t13 dp_t13 dn_t13 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_t14 dvdd vss t14 dl_t14 tubsteer_input_buffer
xlatch_t14 dvdd vss lclkb lclk dl_t14 dp_t14 dn_t14 tubsteer_latch
xswitch_t14 dvdd vss line_t14 dp_t14 dn_t14 vbl vbc outp outn tubsteer_switch weight=64
xbuffer_b0 dvdd vss b0 dl_b0 tubsteer_input_buffer
xlatch_b0 dvdd vss lclkb lclk dl_b0 dp_b0 dn_b0 tubsteer_latch
xswitch_b0 dvdd vss line_b0 dp_b0 dn_b0 vbl vbc outp outn tubsteer_switch weight=1
xbuffer_b1 dvdd vss b1 dl_b1 tubsteer_input_buffer
xlatch_b1 dvdd vss lclkb lclk dl_b1 dp_b1 dn_b1 tubsteer_latch
xswitch_b1 dvdd vss line_b1 dp_b1 dn_b1 vbl vbc outp outn tubsteer_switch weight=2
xbuffer_b2 dvdd vss b2 dl_b2 tubsteer_input_buffer
xlatch_b2 dvdd vss lclkb lclk dl_b2 dp_b2 dn_b2 tubsteer_latch
xswitch_b2 dvdd vss line_b2 dp_b2 dn_b2 vbl vbc outp outn tubsteer_switch weight=4
xbuffer_b3 dvdd vss b3 dl_b3 tubsteer_input_buffer
xlatch_b3 dvdd vss lclkb lclk dl_b3 dp_b3 dn_b3 tubsteer_latch
xswitch_b3 dvdd vss line_b3 dp_b3 dn_b3 vbl vbc outp outn tubsteer_switch weight=8
xbuffer_b4 dvdd vss b4 dl_b4 tubsteer_input_buffer
xlatch_b4 dvdd vss lclkb lclk dl_b4 dp_b4 dn_b4 tubsteer_latch
xswitch_b4 dvdd vss line_b4 dp_b4 dn_b4 vbl vbc outp outn tubsteer_switch weight=16
xbuffer_b5 dvdd vss b5 dl_b5 tubsteer_input_buffer
xlatch_b5 dvdd vss lclkb lclk dl_b5 dp_b5 dn_b5 tubsteer_latch
xswitch_b5 dvdd vss line_b5 dp_b5 dn_b5 vbl vbc outp outn tubsteer_switch weight=32

* estimated wire loads at 0.12 fF/um; the bit lines and rep come with the extracted array
cwire_vbc vbc vss 96.0f  $ 800 um along the switch row
cwire_vbl vbl vss 96.0f  $ 800 um along the switch row
cwire_outp outp vss 60.0f  $ 500 um to the pad
cwire_outn outn vss 60.0f  $ 500 um to the pad
cwire_lclk lclk vss 240.0f  $ 2 mm matched tree to 21 latches
cwire_lclkb lclkb vss 240.0f  $ 2 mm matched tree to 21 latches
cwire_dp_t0 dp_t0 vss 3.6f  $ 30 um latch to switch
cwire_dn_t0 dn_t0 vss 3.6f  $ 30 um latch to switch
cwire_dp_t1 dp_t1 vss 3.6f  $ 30 um latch to switch
cwire_dn_t1 dn_t1 vss 3.6f  $ 30 um latch to switch
cwire_dp_t2 dp_t2 vss 3.6f  $ 30 um latch to switch
cwire_dn_t2 dn_t2 vss 3.6f  $ 30 um latch to switch
cwire_dp_t3 dp_t3 vss 3.6f  $ 30 um latch to switch
cwire_dn_t3 dn_t3 vss 3.6f  $ 30 um latch to switch
cwire_dp_t4 dp_t4 vss 3.6f  $ 30 um latch to switch
cwire_dn_t4 dn_t4 vss 3.6f  $ 30 um latch to switch
cwire_dp_t5 dp_t5 vss 3.6f  $ 30 um latch to switch
cwire_dn_t5 dn_t5 vss 3.6f  $ 30 um latch to switch
cwire_dp_t6 dp_t6 vss 3.6f  $ 30 um latch to switch
cwire_dn_t6 dn_t6 vss 3.6f  $ 30 um latch to switch
cwire_dp_t7 dp_t7 vss 3.6f  $ 30 um latch to switch
cwire_dn_t7 dn_t7 vss 3.6f  $ 30 um latch to switch
cwire_dp_t8 dp_t8 vss 3.6f  $ 30 um latch to switch
cwire_dn_t8 dn_t8 vss 3.6f  $ 30 um latch to switch
cwire_dp_t9 dp_t9 vss 3.6f  $ 30 um latch to switch
cwire_dn_t9 dn_t9 vss 3.6f  $ 30 um latch to switch
cwire_dp_t10 dp_t10 vss 3.6f  $ 30 um latch to switch
cwire_dn_t10 dn_t10 vss 3.6f  $ 30 um latch to switch
cwire_dp_t11 dp_t11 vss 3.6f  $ 30 um latch to switch
cwire_dn_t11 dn_t11 vss 3.6f  $ 30 um latch to switch
cwire_dp_t12 dp_t12 vss 3.6f  $ 30 um latch to switch
cwire_dn_t12 dn_t12 vss 3.6f  $ 30 um latch to switch
cwire_dp_t13 dp_t13 vss 3.6f  $ 30 um latch to switch
cwire_dn_t13 dn_t13 vss 3.6f  $ 30 um latch to switch
cwire_dp_t14 dp_t14 vss 3.6f  $ 30 um latch to switch
cwire_dn_t14 dn_t14 vss 3.6f  $ 30 um latch to switch
cwire_dp_b0 dp_b0 vss 3.6f  $ 30 um latch to switch
cwire_dn_b0 dn_b0 vss 3.6f  $ 30 um latch to switch
cwire_dp_b1 dp_b1 vss 3.6f  $ 30 um latch to switch
cwire_dn_b1 dn_b1 vss 3.6f  $ 30 um latch to switch
cwire_dp_b2 dp_b2 vss 3.6f  $ 30 um latch to switch
cwire_dn_b2 dn_b2 vss 3.6f  $ 30 um latch to switch
cwire_dp_b3 dp_b3 vss 3.6f  $ 30 um latch to switch
cwire_dn_b3 dn_b3 vss 3.6f  $ 30 um latch to switch
cwire_dp_b4 dp_b4 vss 3.6f  $ 30 um latch to switch
cwire_dn_b4 dn_b4 vss 3.6f  $ 30 um latch to switch
cwire_dp_b5 dp_b5 vss 3.6f  $ 30 um latch to switch
cwire_dn_b5 dn_b5 vss 3.6f  $ 30 um latch to switch
cwire_dl_t0 dl_t0 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t1 dl_t1 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t2 dl_t2 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t3 dl_t3 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t4 dl_t4 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t5 dl_t5 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t6 dl_t6 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t7 dl_t7 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t8 dl_t8 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t9 dl_t9 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t10 dl_t10 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t11 dl_t11 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t12 dl_t12 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t13 dl_t13 vss 12.0f  $ 100 um buffer to latch
cwire_dl_t14 dl_t14 vss 12.0f  $ 100 um buffer to latch
cwire_dl_b0 dl_b0 vss 12.0f  $ 100 um buffer to latch
cwire_dl_b1 dl_b1 vss 12.0f  $ 100 um buffer to latch
cwire_dl_b2 dl_b2 vss 12.0f  $ 100 um buffer to latch
cwire_dl_b3 dl_b3 vss 12.0f  $ 100 um buffer to latch
cwire_dl_b4 dl_b4 vss 12.0f  $ 100 um buffer to latch
cwire_dl_b5 dl_b5 vss 12.0f  $ 100 um buffer to latch

.ends tubsteer_core
