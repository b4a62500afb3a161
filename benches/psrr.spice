llatune psrr: supply to output gain of the whole chain, VDD to OUT, 1 kHz to 10 MHz
* The analog top (ladder, core, comparator, bias making IBIAS) at the row's code, trim code 32,
* loop closed (SENSE joined to OUT at the load), NULLEN = 1, CAL = 0, comparator clock stopped
* low; OUT loaded with cload and the varactor bank (coupled through 1 F and held at OUT's nominal
* level through 1 GOhm, as in the noise bench). 1 V of AC on VDD, which every block shares;
* VREFH and VREFL from ideal quiet sources through rref.
* Three sweeps, 20 points a decade, written to psrr.dat for benches/post_psrr.py:
*   all       the product as it is
*   well      the pair's well VW held to VSS at AC (1 F): what the well's path leaves
*   well_pb   the well held and PB held to VDD at AC (1 F), so that no gate on PB sees VSG move:
*             what the two paths leave
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6 code=512
.param vl={vrefl+(vrefh-vrefl)*code/1024}
.include benches/varactor_bank.spice
.include cells/llatune.spice
.nodeset v(out)={2*vl}
+ v(xdut.vlad)={vl} v(xdut.fb)={vl} v(xdut.ibias)={vdd-0.78} v(xdut.xcore.pb)={vdd-0.78}
+ v(xdut.xcore.tp)=0.55 v(xdut.xcore.tn)=0.55
+ v(xdut.xbias.a)=0.58 v(xdut.xbias.b2)={vdd-1.28} v(xdut.xbias.s)=0.05 v(xdut.xbias.st)=0
Vdd vdd 0 dc {vdd} ac 1
Vbk vbk 0 {2*vl}
Vrh rh 0 {vrefh}
Vrl rl 0 {vrefl}
Rrh rh vrefh {rref}
Rrl rl vrefl {rref}
* the code and logic levels from VDD itself, as the SAR's outputs are
Ed9 ld9 0 vdd 0 {floor(code/512)-2*floor(code/1024)}
Ed8 ld8 0 vdd 0 {floor(code/256)-2*floor(code/512)}
Ed7 ld7 0 vdd 0 {floor(code/128)-2*floor(code/256)}
Ed6 ld6 0 vdd 0 {floor(code/64)-2*floor(code/128)}
Ed5 ld5 0 vdd 0 {floor(code/32)-2*floor(code/64)}
Ed4 ld4 0 vdd 0 {floor(code/16)-2*floor(code/32)}
Ed3 ld3 0 vdd 0 {floor(code/8)-2*floor(code/16)}
Ed2 ld2 0 vdd 0 {floor(code/4)-2*floor(code/8)}
Ed1 ld1 0 vdd 0 {floor(code/2)-2*floor(code/4)}
Ed0 ld0 0 vdd 0 {code-2*floor(code/2)}
Et5 t5 0 vdd 0 1
Vt0 t0 0 0
Vcal cal 0 0
Enul nul 0 vdd 0 1
Vclk clk 0 0
Xdut vdd 0 vrefh vrefl out out ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ t5 t0 t0 t0 t0 t0 cal nul t0 clk q llatune
Cl out 0 {cload}
Cbk out bk 1
Rbk bk vbk 1G
Xbank bk varactor_bank
* the variants' holds, open in the first sweep
Cqw xdut.xcore.vw 0 1e-18
Cqp xdut.xcore.pb vdd 1e-18
.control
set num_threads=1
ac dec 20 1k 10meg
let h_all = v(out)
alter cqw 1
ac dec 20 1k 10meg
let h_well = v(out)
alter cqp 1
ac dec 20 1k 10meg
let h_well_pb = v(out)
wrdata psrr.dat ac1.h_all ac2.h_well ac3.h_well_pb
.endc
.end
