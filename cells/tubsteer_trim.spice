* a stack of three array units in series carries about a third of a replica unit's current,
* 0.98 % of the reference at tt (trim bench); every unit is its own instance, so each draws
* its own mismatch

.subckt tubsteer_trim_stacks0 vss gate drain foot
xupper drain gate upper vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit; a source's is 116 mv past vdsat at ss on code +15 (headroom_top_trim)
xmiddle upper gate lower vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
xlower lower gate foot vss sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ array unit
.ends tubsteer_trim_stacks0

.subckt tubsteer_trim_stacks1 vss gate drain foot
xa vss gate drain foot tubsteer_trim_stacks0
xb vss gate drain foot tubsteer_trim_stacks0
.ends tubsteer_trim_stacks1

.subckt tubsteer_trim_stacks2 vss gate drain foot
xa vss gate drain foot tubsteer_trim_stacks1
xb vss gate drain foot tubsteer_trim_stacks1
.ends tubsteer_trim_stacks2

.subckt tubsteer_trim_stacks3 vss gate drain foot
xa vss gate drain foot tubsteer_trim_stacks2
xb vss gate drain foot tubsteer_trim_stacks2
.ends tubsteer_trim_stacks3

.subckt tubsteer_trim avdd vss iref trim0 trim1 trim2 trim3 trim4 iout

* the reference passes straight through, so at code 0 the block adds no error and the pin
* stays at vbn
rpass iref iout sky130_fd_pr__res_generic_m1 w=0.5 l=20 $ a wire, about 5 ohm

* sinks: diodes on iout beside the replica, so a step down takes one stack's share of the
* reference away from the replica
xsink vss iout iout sink_foot tubsteer_trim_stacks0
xsink0 vss iout iout sink_foot0 tubsteer_trim_stacks0
xsink1 vss iout iout sink_foot1 tubsteer_trim_stacks1
xsink2 vss iout iout sink_foot2 tubsteer_trim_stacks2
xsink3 vss iout iout sink_foot3 tubsteer_trim_stacks3

* sources: stacks with their gates on vbn feed a pmos mirror of 8 to 7 units, so a step up
* is 7/8 of a stack and matches a step down as full scale rises; +15 reads +14.8 % at tt
* (trim bench), where 15 whole stacks would give about +18.5 %
xsource0 vss iout source_drain0 vss tubsteer_trim_stacks0
xsource1 vss iout source_drain1 vss tubsteer_trim_stacks1
xsource2 vss iout source_drain2 vss tubsteer_trim_stacks2
xsource3 vss iout source_drain3 vss tubsteer_trim_stacks3
xmirror_in0 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_in1 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_in2 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_in3 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_in4 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_in5 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_in6 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_in7 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_out0 iout mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 613 mv past vdsat at ss on code +15 (headroom_top_trim)
xmirror_out1 iout mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_out2 iout mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_out3 iout mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_out4 iout mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_out5 iout mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching
xmirror_out6 iout mirror avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, long for matching

* sink switches at the feet, where their gates see the whole supply; a switch at vbn would
* barely turn on at ss and -40 c. Two's complement: trim4 high turns on one sink and the
* sinks of the bits that are low
xsink_switch sink_foot trim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack, drop below 1 mv
xsink_sign0 sink_foot0 trim4 sink_series0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack
xsink_bit0 sink_series0 trim0_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack
xsink_sign1 sink_foot1 trim4 sink_series1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a stack
xsink_bit1 sink_series1 trim1_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a stack
xsink_sign2 sink_foot2 trim4 sink_series2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a stack
xsink_bit2 sink_series2 trim2_low vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a stack
xsink_sign3 sink_foot3 trim4 sink_series3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a stack
xsink_bit3 sink_series3 trim3_low vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a stack

* the sources always conduct and are steered, into the mirror while trim4 is low and their
* bit is high and into avdd otherwise; a source switched off at its foot drew the charge of
* its channels through the mirror for tens of us after a step down
xsource_sign0 mirror trim4_low source_series0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack
xsource_bit0 source_series0 trim0 source_drain0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack
xdump_sign0 avdd trim4 source_drain0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack
xdump_bit0 avdd trim0_low source_drain0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a stack
xsource_sign1 mirror trim4_low source_series1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a stack
xsource_bit1 source_series1 trim1 source_drain1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a stack
xdump_sign1 avdd trim4 source_drain1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a stack
xdump_bit1 avdd trim1_low source_drain1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um a stack
xsource_sign2 mirror trim4_low source_series2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a stack
xsource_bit2 source_series2 trim2 source_drain2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a stack
xdump_sign2 avdd trim4 source_drain2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a stack
xdump_bit2 avdd trim2_low source_drain2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um a stack
xsource_sign3 mirror trim4_low source_series3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a stack
xsource_bit3 source_series3 trim3 source_drain3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a stack
xdump_sign3 avdd trim4 source_drain3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a stack
xdump_bit3 avdd trim3_low source_drain3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um a stack

* pin inverters
xinvert_p0 trim0_low trim0 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xinvert_n0 trim0_low trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xinvert_p1 trim1_low trim1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xinvert_n1 trim1_low trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xinvert_p2 trim2_low trim2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xinvert_n2 trim2_low trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xinvert_p3 trim3_low trim3 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xinvert_n3 trim3_low trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xinvert_p4 trim4_low trim4 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xinvert_n4 trim4_low trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum

.ends tubsteer_trim
