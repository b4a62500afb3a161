llatune trim: the core's open-loop gain with Mz off, and its trim range, step and linearity, at DC
* The core with the bias block making IBIAS, as in the product (design review R33: the step
* follows the bias's spread, so an ideal sink read the rows wrong), OUT loaded with cload and the
* varactor bank, SENSE joined to OUT at the load. The bank's
* line is coupled to OUT through 1 F and held at 0.8 V through 1 GOhm: it carries no DC current
* either way, and Newton's method then finds each operating point (Design failures).
* Trim (R2, R5): loop closed, Mz on, CAL = 0; one DC sweep of the trim code 0..63 (B sources decode
* the swept value into TRIM5..TRIM0, each point starting from the last solution). The input
* offset V(INP) - V(FB) at each code gives:
*   trim_range_mv  the smaller distance from the middle (codes 31 and 32) to code 0 or code 63
*   trim_step_mv   |vos(32) - vos(31)|, the major carry
*   trim_lsb_mv    the mean step, |vos(63) - vos(0)| / 63
*   trim_dnl       the largest |step / mean step - 1| over all 63 steps (plan: at most 1/4)
* Open-loop gain (R1, R9), trim code 32: the loop opened for AC at SENSE (SENSE joined to OUT
* through 1 GH and held at AC ground by 1 F, so the DC loop stays closed and holds the operating
* point), OUT loaded at AC by a copy of the divider's two resistors through 1 F, as the divider
* loads it in trim. A0 = v(OUT) / (v(INP) - v(FB)) at 1 Hz, with INP at the level that puts OUT at
* VREFH (0.65 V, the comparator's trip level) and at 0.80 V (code 512); a0_db is the smaller.
* INN is held at FB, so the pair sees a differential input as an offset in series with it would
* be, and the figure agrees with the loop bench's |T| + 6.02 dB (a closed-loop ratio
* OUT / (INP - FB) instead also counts the common-mode gain, since INP and INN then move
* together: 77.0 dB against 74.0 dB at tt, the failures note). The trim runs with Mz off
* (NULLEN = 0), but no DC current flows in Mz or in X's clamp, so the gain is the same with Mz on;
* the bench holds NULLEN = 1 here because with NULLEN = 0 and the loop closed (a state the
* product never enters: NULLEN is low only while CAL opens the loop) ngspice's operating point is
* unreliable (the failures note).
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6
.include benches/varactor_bank.spice
.nodeset v(out)=0.8 v(fb)=0.4 v(ibias)={vdd-0.78} v(xdut.tp)=0.5 v(xdut.tn)=0.5
Vdd vdd 0 {vdd}
Xbias vdd 0 ibias llatune_bias
Vinp inp 0 dc 0.4 ac 1
Vtc tc 0 0
Bt5 t5 0 V = {vdd}*(floor((v(tc)+0.5)/32) - 2*floor((v(tc)+0.5)/64))
Bt4 t4 0 V = {vdd}*(floor((v(tc)+0.5)/16) - 2*floor((v(tc)+0.5)/32))
Bt3 t3 0 V = {vdd}*(floor((v(tc)+0.5)/8) - 2*floor((v(tc)+0.5)/16))
Bt2 t2 0 V = {vdd}*(floor((v(tc)+0.5)/4) - 2*floor((v(tc)+0.5)/8))
Bt1 t1 0 V = {vdd}*(floor((v(tc)+0.5)/2) - 2*floor((v(tc)+0.5)/4))
Bt0 t0 0 V = {vdd}*(floor((v(tc)+0.5)/1) - 2*floor((v(tc)+0.5)/2))
Vcal cal 0 0
Vnul nul 0 {vdd}
Vrh vrefh 0 {vrefh}
Xdut vdd 0 inp out sense fb ibias t5 t4 t3 t2 t1 t0 cal nul 0 vrefh llatune_core
Lbrk out sense 1e9
Cbrk sense 0 1
Crep out rep 1
* a copy of the divider (eight units) as OUT's AC load
XRr0 rep r1 0 sky130_fd_pr__res_high_po w=2.85 l=55
XRr1 r1 r2 0 sky130_fd_pr__res_high_po w=2.85 l=55
XRr2 r2 r3 0 sky130_fd_pr__res_high_po w=2.85 l=55
XRr3 r3 r4 0 sky130_fd_pr__res_high_po w=2.85 l=55
XRr4 r4 r5 0 sky130_fd_pr__res_high_po w=2.85 l=55
XRr5 r5 r6 0 sky130_fd_pr__res_high_po w=2.85 l=55
XRr6 r6 r7 0 sky130_fd_pr__res_high_po w=2.85 l=55
XRr7 r7 0 0 sky130_fd_pr__res_high_po w=2.85 l=55
Cl out 0 {cload}
Cbk out bk 1
Rbk bk vbk 1G
Vbk vbk 0 0.8
Xbank bk varactor_bank
.control
set num_threads=1
save v(out) v(fb) v(inp)
* --- trim codes 0..63, Mz on, CAL low
dc Vtc 0 63 1
let vos = (v(inp) - v(fb))*1e3
let vos0 = vos[0]
let vos31 = vos[31]
let vos32 = vos[32]
let vos63 = vos[63]
let trim_range_mv = min(abs(vos0 - (vos31+vos32)/2), abs(vos63 - (vos31+vos32)/2))
let trim_step_mv = abs(vos32 - vos31)
let trim_lsb_mv = abs(vos63 - vos0)/63
let steps = abs(vos[1,63] - vos[0,62])
let trim_dnl = vecmax(abs(steps/trim_lsb_mv - 1))
echo "vos_code0_mv = $&vos0"
echo "vos_code31_mv = $&vos31"
echo "vos_code32_mv = $&vos32"
echo "vos_code63_mv = $&vos63"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_dnl = $&trim_dnl"
* --- open-loop gain, trim code 32, at 1 Hz
alter vtc dc=32
alter vinp dc=0.325
ac lin 1 1 1
let a0trip = db(v(out)/(v(inp) - v(fb)))
set a0trip = "$&a0trip"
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
