* host word and reset through the 1 kohm output of a small standard cell
rd0 d0_src d0 1k
rd1 d1_src d1 1k
rd2 d2_src d2 1k
rd3 d3_src d3 1k
rd4 d4_src d4 1k
rd5 d5_src d5 1k
rd6 d6_src d6 1k
rd7 d7_src d7 1k
rd8 d8_src d8 1k
rd9 d9_src d9 1k
rrst_n rst_n_src rst_n 1k
