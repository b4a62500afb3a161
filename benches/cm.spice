llatune cm: the buffer's input-referred error over the input range, loop closed, fixed trim
* The core (drawn and extracted at sign-off) with the bias block that feeds it, as in the analog
* top, and INP driven by an ideal source in place of the ladder; SENSE joined to OUT, CAL = 0,
* NULLEN = 1, trim code 32 (TRIM5 high). OUT loaded with cload and the varactor bank, whose line is
* coupled through 1 F and held at 0.8 V through 1 GOhm (it carries no DC current; the failures
* note). One DC sweep of INP from VREFL to VREFH in 100 steps (5 mV), each point starting from the last.
* Writes cm.dat (INP and V(INP) - V(FB)); the post script (benches/post_cm.py) prints
*   cm_error_mv  the largest change of V(INP) - V(FB) from its value at INP = 0.4 V
* (design review R14: the pair running short of room bends OUT near 0.3 V).
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6
.include benches/varactor_bank.spice
.nodeset v(out)={2*vrefl} v(fb)={vrefl} v(ibias)={vdd-0.78} v(xcore.tp)=0.5 v(xcore.tn)=0.5
+ v(xbias.a)=0.58 v(xbias.b2)={vdd-1.28} v(xbias.s)=0.05 v(xbias.st)=0
Vdd vdd 0 {vdd}
Vsw sw 0 0
Binp inp 0 V = {vrefl} + ({vrefh} - {vrefl})*v(sw)/100
Vt5 t5 0 {vdd}
Vt0 t0 0 0
Vcal cal 0 0
Vnul nul 0 {vdd}
Vrh vrefh 0 {vrefh}
Xcore vdd 0 inp out out fb ibias t5 t0 t0 t0 t0 t0 cal nul 0 vrefh llatune_core
Xbias vdd 0 ibias llatune_bias
Cl out 0 {cload}
Cbk out bk 1
Rbk bk vbk 1G
Vbk vbk 0 0.8
Xbank bk varactor_bank
.control
set num_threads=1
save v(inp) v(fb) v(out)
dc Vsw 0 100 1
let vin = v(inp)
let err = v(inp) - v(fb)
wrdata cm.dat vin err
.endc
.end
