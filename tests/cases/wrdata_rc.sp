* writes wrdata_rc.txt, the ngspice table that test_read_table_of_ngspice_wrdata reads (run from tests/cases: ngspice -b wrdata_rc.sp)
vin in 0 pwl(0 0 1n 0 1.15n 1)
r1 in a 1k
c1 a 0 0.2p
rb b 0 1k
vb b1 0 0.5
rbb b1 b 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 3n
let vdiff = v(a) - 0.5
wrdata wrdata_rc.txt vdiff v(b)
quit 0
.endc
.end
