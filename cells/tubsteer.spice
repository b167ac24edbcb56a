* Tubsteer, 10-bit current-steering DAC: thermometer decoder, full-scale trim and the segmented core

.subckt tubsteer avdd dvdd vss iref clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 trim0 trim1 trim2 trim3 trim4 outp outn

xdecoder dvdd vss clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 tubsteer_decoder
xtrim avdd vss iref trim0 trim1 trim2 trim3 trim4 iref_core tubsteer_trim
xcore avdd dvdd vss iref_core clk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 outp outn tubsteer_core

* estimated wire loads at 0.12 fF/um; the decoder sits at the middle of the 800 um latch row
cwire_t0 t0 vss 48.0f  $ 400 um decoder to latch
cwire_t1 t1 vss 48.0f  $ 400 um decoder to latch
cwire_t2 t2 vss 48.0f  $ 400 um decoder to latch
cwire_t3 t3 vss 48.0f  $ 400 um decoder to latch
cwire_t4 t4 vss 48.0f  $ 400 um decoder to latch
cwire_t5 t5 vss 48.0f  $ 400 um decoder to latch
cwire_t6 t6 vss 48.0f  $ 400 um decoder to latch
cwire_t7 t7 vss 48.0f  $ 400 um decoder to latch
cwire_t8 t8 vss 48.0f  $ 400 um decoder to latch
cwire_t9 t9 vss 48.0f  $ 400 um decoder to latch
cwire_t10 t10 vss 48.0f  $ 400 um decoder to latch
cwire_t11 t11 vss 48.0f  $ 400 um decoder to latch
cwire_t12 t12 vss 48.0f  $ 400 um decoder to latch
cwire_t13 t13 vss 48.0f  $ 400 um decoder to latch
cwire_t14 t14 vss 48.0f  $ 400 um decoder to latch
cwire_b0 b0 vss 48.0f  $ 400 um decoder to latch
cwire_b1 b1 vss 48.0f  $ 400 um decoder to latch
cwire_b2 b2 vss 48.0f  $ 400 um decoder to latch
cwire_b3 b3 vss 48.0f  $ 400 um decoder to latch
cwire_b4 b4 vss 48.0f  $ 400 um decoder to latch
cwire_b5 b5 vss 48.0f  $ 400 um decoder to latch
cwire_clk_decoder clk vss 24.0f  $ 200 um branch to the decoder

.ends tubsteer
