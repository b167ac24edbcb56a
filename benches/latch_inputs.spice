* latch inputs of the core through the 1 kohm output of a small standard cell
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k
rt5 t5_src t5 1k
rt6 t6_src t6 1k
rt7 t7_src t7 1k
rt8 t8_src t8 1k
rt9 t9_src t9 1k
rt10 t10_src t10 1k
rt11 t11_src t11 1k
rt12 t12_src t12 1k
rt13 t13_src t13 1k
rt14 t14_src t14 1k
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
