llatune trim: the core's open-loop gain with Mz off, and its trim range and step, at DC
* The core alone, IBIAS from an ideal 10 uA sink, OUT loaded with cload and the
* varactor bank, SENSE joined to OUT at the load.
* Open-loop gain with Mz off (NULLEN = 0), as the trim sees it (R1): the loop is
* closed at DC only to hold the operating point, and A0 = v(OUT) / (v(INP) - v(FB))
* in a 1 Hz small-signal run, the smaller of OUT = 0.65 V (the comparator's trip
* level, VREFH) and OUT = 0.80 V (code 512); the divider loads OUT as in use.
* Trim range and step (R2, R5): input offset V(INP) - V(FB), loop closed, Mz on,
* CAL = 0, at trim codes 0, 31, 32 and 63.
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6
.include benches/varactor_bank.spice
.csparam vhi={vdd}
.nodeset v(out)=0.8 v(fb)=0.4 v(ibias)={vdd-0.78} v(xdut.pb)={vdd-0.78} v(xdut.xbuf.g6)=0.59
+ v(xdut.xbuf.x)=0.59 v(xdut.tp)=0.3 v(xdut.tn)=0.3 v(xdut.xbuf.pd)={vdd-0.77}
+ v(xdut.xbuf.pa)={vdd-0.22} v(xdut.xbuf.pb2)={vdd-0.22} v(xdut.xbuf.vbn)=0.74 v(xdut.xbuf.vbc)=0.91
+ v(xdut.xbuf.vbp)={vdd-0.9} v(xdut.xbuf.s)=1.0 v(xdut.xbuf.zb)=1.24 v(xdut.xbuf.g11)=0.57
+ v(xdut.xbuf.nbc)=0.29 v(xdut.xbuf.nbp)={vdd-0.25}
Vdd vdd 0 {vdd}
Ib ibias 0 10u
Vinp inp 0 dc 0.4 ac 1
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vcal cal 0 0
Vnul nul 0 {vdd}
Xdut vdd 0 inp out out fb ibias t5 t4 t3 t2 t1 t0 cal nul llatune_core
Cl out 0 {cload}
Xbank out varactor_bank
.control
set num_threads=1
optran 1 0 0 50n 20u 0
save v(out) v(fb) v(inp)
* --- trim codes, Mz on, CAL low
alter vt5 dc=0
op
let tmp = (v(inp) - v(fb))*1e3
set vos0 = "$&tmp"
alter vt4 dc=$&vhi
alter vt3 dc=$&vhi
alter vt2 dc=$&vhi
alter vt1 dc=$&vhi
alter vt0 dc=$&vhi
op
let tmp = (v(inp) - v(fb))*1e3
set vos31 = "$&tmp"
alter vt5 dc=$&vhi
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
op
let tmp = (v(inp) - v(fb))*1e3
set vos32 = "$&tmp"
alter vt4 dc=$&vhi
alter vt3 dc=$&vhi
alter vt2 dc=$&vhi
alter vt1 dc=$&vhi
alter vt0 dc=$&vhi
op
let tmp = (v(inp) - v(fb))*1e3
set vos63 = "$&tmp"
let vos0 = $vos0
let vos31 = $vos31
let vos32 = $vos32
let vos63 = $vos63
let trim_range_mv = min(abs(vos0 - (vos31+vos32)/2), abs(vos63 - (vos31+vos32)/2))
let trim_step_mv = abs(vos32 - vos31)
let trim_lsb_mv = abs(vos63 - vos0)/63
echo "vos_code0_mv = $&vos0"
echo "vos_code31_mv = $&vos31"
echo "vos_code32_mv = $&vos32"
echo "vos_code63_mv = $&vos63"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
* --- open-loop gain with Mz off, mid trim code
alter vt5 dc=$&vhi
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
alter vnul dc=0
alter vinp dc=0.325
ac lin 1 1 1
let tmp = db(v(out)/(v(inp) - v(fb)))
set a0trip = "$&tmp"
alter vinp dc=0.4
ac lin 1 1 1
let a0mid = db(v(out)/(v(inp) - v(fb)))
let a0trip = $a0trip
let a0_db = min(a0trip, a0mid)
echo "a0_trip_db = $&a0trip"
echo "a0_mid_db = $&a0mid"
echo "a0_db = $&a0_db"
.endc
.end
