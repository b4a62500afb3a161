llatune step: settling after a 256-code step up from the row's code and back down
* The analog top (ladder, core, comparator, bias), trim code 32, loop closed (SENSE joined to OUT
* at the load), NULLEN = 1, CAL = 0, comparator clock stopped low; OUT loaded with cload and the
* varactor bank. LD9..LD0 step from {code} to {code}+256 at t1 and back at t2, 1 ns edges, as the
* start-up logic passes D to LD after done (combinationally). Writes step.dat (time, V(OUT)) for
* benches/post_step.py, which prints settle_up_ns and settle_down_ns (from each edge to the last
* exit from +-1 mV of the value that edge settles to: the mean of the last 2 % of its window)
* and settle_ns, the larger.
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6 code=512
.param code2={code+256}
.param vl={vrefl+(vrefh-vrefl)*code/1024}
.param t1=1u t2=6u tstop=11u
.include benches/varactor_bank.spice
.include cells/llatune.spice
.nodeset v(out)={2*vl}
+ v(xbank.w)={2*vl} v(xbank.xvar.p2)={2*vl}
+ v(xdut.vlad)={vl} v(xdut.fb)={vl} v(xdut.ibias)={vdd-0.78} v(xdut.xcore.pb)={vdd-0.78}
+ v(xdut.xcore.tp)=0.55 v(xdut.xcore.tn)=0.55
+ v(xdut.xbias.a)=0.58 v(xdut.xbias.b2)={vdd-1.28} v(xdut.xbias.s)=0.05 v(xdut.xbias.st)=0
Vdd vdd 0 {vdd}
Vrh rh 0 {vrefh}
Vrl rl 0 {vrefl}
Rrh rh vrefh {rref}
Rrl rl vrefl {rref}
Vd9 ld9 0 PWL(0 {vdd*(floor(code/512)-2*floor(code/1024))} {t1} {vdd*(floor(code/512)-2*floor(code/1024))} {t1+1n} {vdd*(floor(code2/512)-2*floor(code2/1024))} {t2} {vdd*(floor(code2/512)-2*floor(code2/1024))} {t2+1n} {vdd*(floor(code/512)-2*floor(code/1024))})
Vd8 ld8 0 PWL(0 {vdd*(floor(code/256)-2*floor(code/512))} {t1} {vdd*(floor(code/256)-2*floor(code/512))} {t1+1n} {vdd*(floor(code2/256)-2*floor(code2/512))} {t2} {vdd*(floor(code2/256)-2*floor(code2/512))} {t2+1n} {vdd*(floor(code/256)-2*floor(code/512))})
Vd7 ld7 0 PWL(0 {vdd*(floor(code/128)-2*floor(code/256))} {t1} {vdd*(floor(code/128)-2*floor(code/256))} {t1+1n} {vdd*(floor(code2/128)-2*floor(code2/256))} {t2} {vdd*(floor(code2/128)-2*floor(code2/256))} {t2+1n} {vdd*(floor(code/128)-2*floor(code/256))})
Vd6 ld6 0 PWL(0 {vdd*(floor(code/64)-2*floor(code/128))} {t1} {vdd*(floor(code/64)-2*floor(code/128))} {t1+1n} {vdd*(floor(code2/64)-2*floor(code2/128))} {t2} {vdd*(floor(code2/64)-2*floor(code2/128))} {t2+1n} {vdd*(floor(code/64)-2*floor(code/128))})
Vd5 ld5 0 PWL(0 {vdd*(floor(code/32)-2*floor(code/64))} {t1} {vdd*(floor(code/32)-2*floor(code/64))} {t1+1n} {vdd*(floor(code2/32)-2*floor(code2/64))} {t2} {vdd*(floor(code2/32)-2*floor(code2/64))} {t2+1n} {vdd*(floor(code/32)-2*floor(code/64))})
Vd4 ld4 0 PWL(0 {vdd*(floor(code/16)-2*floor(code/32))} {t1} {vdd*(floor(code/16)-2*floor(code/32))} {t1+1n} {vdd*(floor(code2/16)-2*floor(code2/32))} {t2} {vdd*(floor(code2/16)-2*floor(code2/32))} {t2+1n} {vdd*(floor(code/16)-2*floor(code/32))})
Vd3 ld3 0 PWL(0 {vdd*(floor(code/8)-2*floor(code/16))} {t1} {vdd*(floor(code/8)-2*floor(code/16))} {t1+1n} {vdd*(floor(code2/8)-2*floor(code2/16))} {t2} {vdd*(floor(code2/8)-2*floor(code2/16))} {t2+1n} {vdd*(floor(code/8)-2*floor(code/16))})
Vd2 ld2 0 PWL(0 {vdd*(floor(code/4)-2*floor(code/8))} {t1} {vdd*(floor(code/4)-2*floor(code/8))} {t1+1n} {vdd*(floor(code2/4)-2*floor(code2/8))} {t2} {vdd*(floor(code2/4)-2*floor(code2/8))} {t2+1n} {vdd*(floor(code/4)-2*floor(code/8))})
Vd1 ld1 0 PWL(0 {vdd*(floor(code/2)-2*floor(code/4))} {t1} {vdd*(floor(code/2)-2*floor(code/4))} {t1+1n} {vdd*(floor(code2/2)-2*floor(code2/4))} {t2} {vdd*(floor(code2/2)-2*floor(code2/4))} {t2+1n} {vdd*(floor(code/2)-2*floor(code/4))})
Vd0 ld0 0 PWL(0 {vdd*(floor(code/1)-2*floor(code/2))} {t1} {vdd*(floor(code/1)-2*floor(code/2))} {t1+1n} {vdd*(floor(code2/1)-2*floor(code2/2))} {t2} {vdd*(floor(code2/1)-2*floor(code2/2))} {t2+1n} {vdd*(floor(code/1)-2*floor(code/2))})
Vt5 t5 0 {vdd}
Vt0 t0 0 0
Vcal cal 0 0
Vnul nul vdd 0
Vclk clk 0 0
Xdut vdd 0 vrefh vrefl out out ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ t5 t0 t0 t0 t0 t0 cal nul t0 clk q llatune
Cl out 0 {cload}
Xbank out varactor_bank
.control
set num_threads=1
optran 0 0 0 50n 20u 0
save v(out)
tran 1n 11u 0 2n
wrdata step.dat v(out)
.endc
.end
