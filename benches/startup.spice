llatune bias: start-up from two VDD ramps (1 us and 100 us, 0 to vdd)
* Two copies of the bias, each on its own supply, each loading its IBIAS with a copy of the
* buffer itself (cells/llatune_buffer.spice: its diode XMPB, the PB filter and every gate on PB,
* design review R15), with a 0 V source reading IBIAS. Each buffer runs as in the product after
* trim: INP at 0.4 V, OUT joined to SENSE and loaded with cload, CAL = 0, NULLEN = VDD, ARST = 0.
* ibias_ua: settled IBIAS of the 1 us copy at the end.
* tsettle_*_us: from VDD reaching 1.62 V (or its final value if lower) until IBIAS stays within
*   10 % of its final value.  istart_na: start-up branch current (pull-up stack + start device)
*   at the end, once running.  vib, va, vb2, vs: node voltages once running (headroom).
.param vdd=1.8 cload=10e-12 vrefh=0.65
.csparam vfin={vdd}
Vdd1 vdd1 0 PWL(0 0 1u {vdd})
Vdd2 vdd2 0 PWL(0 0 100u {vdd})
Xb1 vdd1 0 ib1 llatune_bias
Xb2 vdd2 0 ib2 llatune_bias
Vin in 0 0.4
Vrh vrh 0 {vrefh}
Xbuf1 vdd1 0 in out1 out1 fb1 pb1 pbf1 tp1 tn1 0 vdd1 0 x1 g111 vrh vw1 llatune_buffer
Xbuf2 vdd2 0 in out2 out2 fb2 pb2 pbf2 tp2 tn2 0 vdd2 0 x2 g112 vrh vw2 llatune_buffer
Cl1 out1 0 {cload}
Cl2 out2 0 {cload}
Vs1 pb1 ib1 0
Vs2 pb2 ib2 0
.control
set num_threads=1
save i(Vs1) i(Vs2) v(vdd1) v(vdd2) v(ib1) v(xb1.a) v(xb1.b2) v(xb1.s) @m.xb1.xmps12.msky130_fd_pr__pfet_01v8[id] @m.xb1.xms.msky130_fd_pr__nfet_01v8[id]
tran 10n 150u
let vtrig = (vfin lt 1.62) ? vfin - 1e-4 : 1.62
meas tran t0a WHEN v(vdd1)=$&vtrig RISE=1
meas tran t0b WHEN v(vdd2)=$&vtrig RISE=1
meas tran ifa FIND i(Vs1) AT=149.9u
meas tran ifb FIND i(Vs2) AT=149.9u
let bada = abs(i(Vs1) - ifa) gt 0.1*abs(ifa)
let badb = abs(i(Vs2) - ifb) gt 0.1*abs(ifb)
let tla = vecmax(time*bada)
let tlb = vecmax(time*badb)
let tsa = (tla gt t0a) ? (tla - t0a)*1e6 : 0
let tsb = (tlb gt t0b) ? (tlb - t0b)*1e6 : 0
meas tran ipu FIND @m.xb1.xmps12.msky130_fd_pr__pfet_01v8[id] AT=149.9u
meas tran ims FIND @m.xb1.xms.msky130_fd_pr__nfet_01v8[id] AT=149.9u
let ib = ifa*1e6
let ibb = ifb*1e6
let ist = (abs(ipu) + abs(ims))*1e9
echo "ibias_ua = $&ib"
echo "ibias_100us_ua = $&ibb"
echo "tsettle_1us_us = $&tsa"
echo "tsettle_100us_us = $&tsb"
echo "istart_na = $&ist"
meas tran vib FIND v(ib1) AT=149.9u
meas tran va FIND v(xb1.a) AT=149.9u
meas tran vb2 FIND v(xb1.b2) AT=149.9u
meas tran vs FIND v(xb1.s) AT=149.9u
.endc
.end
