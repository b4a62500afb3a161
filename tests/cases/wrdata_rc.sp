wrdata cases for tests/test_measure.py: an RC-RC ladder (R = 1k, C = 1n) and a divider
* run from tests/cases: ngspice -b wrdata_rc.sp
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1n
R2 b c 1k
C2 c 0 1n
Vd p 0 0
Rd1 p q 3k
Rd2 q 0 1k
.control
set num_threads=1
ac dec 2 1e3 1e6
wrdata wrdata_ac_noheader.txt v(b) v(c)
dc Vd 0 1 0.25
set wr_vecnames
wrdata wrdata_dc_header.txt v(q) v(p)
setplot ac1
wrdata wrdata_ac_header.txt v(c)
.endc
.end
