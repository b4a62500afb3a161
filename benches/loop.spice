llatune loop: loop gain of the closed buffer by Middlebrook's double injection at OUT-SENSE
* Two copies of the whole analog chain (llatune: ladder, core, comparator, bias) in one AC run,
* as in Feedback, Stability and Compensation, Section 11.4:
*   copy A, series voltage injection:  V(SENSE) = V(OUT) + Vinj,   Tv = -V(OUT)/V(SENSE)
*   copy B, shunt current injection into the break node N, N joined to OUT and to SENSE by
*           0 V sources:                                            Ti = I(N->OUT)/I(N->SENSE)
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)   (measure.middlebrook, in benches/post_loop.py)
* The break lies between OUT, where the 10 pF and the varactor bank hang, and SENSE, the top of the
* feedback divider, which the user joins to OUT at the load. The code comes in on LD9..LD0 from
* {code}; trim code 32 (middle), CAL = 0, NULLEN = 1, comparator clock stopped low.
* Printed: vout_v, OUT at this code (copy A's operating point); benches/post_loop.py prints the
* loop figures. The devices' operating points (M6's current, headroom) come from the op bench,
* which instantiates the schematic blocks, since an extracted core's devices are renumbered.
* The varactor bank's line is coupled to OUT through 1 F and held at OUT's nominal DC level
* (2 * V(INP), from an ideal source through 1 GOhm): it loads OUT as if joined from 10 Hz up,
* and the operating point is found by Newton's method, which the bank's model defeats when
* joined at DC (Design failures). So an unstable loop (a planted fault) is still measured at
* its equilibrium rather than at a snapshot of its oscillation.
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6 code=512
.param vl={vrefl+(vrefh-vrefl)*code/1024}
.include benches/varactor_bank.spice
.include cells/llatune.spice
.csparam vhi={vdd}
.nodeset v(outa)={2*vl} v(sensea)={2*vl} v(nb)={2*vl} v(outb)={2*vl} v(senseb)={2*vl}
+
+ v(xa.vlad)={vl} v(xa.fb)={vl} v(xa.ibias)={vdd-0.78} v(xa.xcore.pb)={vdd-0.78}
+ v(xa.xcore.tp)=0.55 v(xa.xcore.tn)=0.55
+ v(xa.xbias.a)=0.58 v(xa.xbias.b2)={vdd-1.28} v(xa.xbias.s)=0.05 v(xa.xbias.st)=0
.nodeset v(xb.vlad)={vl} v(xb.fb)={vl} v(xb.ibias)={vdd-0.78} v(xb.xcore.pb)={vdd-0.78}
+ v(xb.xcore.tp)=0.55 v(xb.xcore.tn)=0.55
+ v(xb.xbias.a)=0.58 v(xb.xbias.b2)={vdd-1.28} v(xb.xbias.s)=0.05 v(xb.xbias.st)=0
Vdd vdd 0 {vdd}
Vbk vbk 0 {2*vl}
* references: ideal sources through rref, one pair per copy
Vrha rha 0 {vrefh}
Vrla rla 0 {vrefl}
Rrha rha vrefha {rref}
Rrla rla vrefla {rref}
Vrhb rhb 0 {vrefh}
Vrlb rlb 0 {vrefl}
Rrhb rhb vrefhb {rref}
Rrlb rlb vreflb {rref}
* the code on LD9..LD0
Vd9 ld9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
Vd8 ld8 0 {vdd*(floor(code/256)-2*floor(code/512))}
Vd7 ld7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Vd6 ld6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vd5 ld5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vd4 ld4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd3 ld3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd2 ld2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd1 ld1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 ld0 0 {vdd*(code-2*floor(code/2))}
* trim code 32, loop closed, comparator idle
Vt5 t5 0 {vdd}
Vt0 t0 0 0
Vcal cal 0 0
Vnul nul vdd 0
Vclk clk 0 0
* copy A: voltage injection
Xa vdd 0 vrefha vrefla outa sensea ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ t5 t0 t0 t0 t0 t0 cal nul t0 clk qa llatune
Vinj sensea outa dc 0 ac 1
Cla outa 0 {cload}
Cbka outa bka 1
Rbka bka vbk 1G
Xbanka bka varactor_bank
* copy B: current injection
Xb vdd 0 vrefhb vreflb outb senseb ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ t5 t0 t0 t0 t0 t0 cal nul t0 clk qb llatune
Iinj 0 nb dc 0 ac 1
Vmy nb outb 0
Vmx nb senseb 0
Clb outb 0 {cload}
Cbkb outb bkb 1
Rbkb bkb vbk 1G
Xbankb bkb varactor_bank
.control
set num_threads=1
op
let vout_v = v(outa)
echo "vout_v = $&vout_v"
ac dec 20 10 1g
wrdata loop.dat v(sensea) v(outa) i(vmx) i(vmy)
.endc
.end
