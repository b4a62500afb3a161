llatune trial: one trim trial after a kept and after a dropped bit, at +-1/4 and +-1/2 step
* The core with the bias block making IBIAS, the ladder at code 512 as its input, the comparator
* on OUT and VREFH, OUT loaded with cload and the varactor bank; CAL = 1, NULLEN = 0 (loop open,
* as in trim). The bank's line is coupled to OUT through 1 nF (a thousand times the bank) and held
* at VREFH through 1 GOhm, so that no operating point evaluates the varactor model far from its
* bias (Newton's steps overflowed its cosh; the failures note). TRIM, ARST and CMPCLK follow the
* SAR's timing (rtl/llatune_cal.sv): a previous trial (ARST falls at 3T, CMPCLK 39T to 40T),
* ARST from 40T to 45T with the trial's code set at 41T, the trial (CMPCLK 79T to 80T).
* The residual: C is the trim code nearest the balance; a current IINJ into TN, where the first
* stage's imbalance gm1*Vos arrives, sets the rest (in trim INN is tied to INP, so no input
* voltage reaches the pair through the core's pins). I1 and I2 are the currents into TN that
* balance the trial (OUT at VREFH, loop open) at codes C and C + 1, each found at an operating
* point with BSRV closing the loop from OUT to TN; one step is I2 - I1. A residual of +R steps
* is IINJ = I1 - R*(I2 - I1): OUT should end above VREFH (Q = 1, bit dropped); -R below (Q = 0,
* bit kept). The previous trial is at C - 3 (kept, OUT ends low) or C + 3 (dropped, OUT ends
* high), at the same IINJ.
* Each case starts from `reset` (the netlist as read, then its own alters), so that its operating
* point starts from the nodesets, not from the last transient's rail. It writes trial_K; run.log
* holds the balance and each case's settled levels (the transient's operating point: ARST high
* at the trial's code); benches/post_trial.py prints the figures.
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6
.param tper={1/fclk}
.csparam tstop={80/fclk}
.csparam tarst={45/fclk}
.include benches/varactor_bank.spice
.nodeset v(out)={vrefh} v(ibias)={vdd-0.78}
+ v(xcore.tp)=0.5 v(xcore.tn)=0.5
+ v(xbias.a)=0.58 v(xbias.b2)={vdd-1.28} v(xbias.s)=0.05 v(xbias.st)=0

Vdd vdd 0 {vdd}
Vrh rh 0 {vrefh}
Vrl rl 0 {vrefl}
Rrh rh vrefh {rref}
Rrl rl vrefl {rref}
Vhi hi 0 {vdd}

* ---- trim code: CT at the operating point and to T (ARST high: the settled levels), CP from T,
* CT from 41T
Vcp cp 0 32
Vct ct 0 32
Vstp stp 0 PWL(0 1 {tper} 1 {tper+1n} 0 {41*tper} 0 {41*tper+1n} 1)
Bt5 t5 0 V = {vdd}*((1-v(stp))*(floor((v(cp)+0.5)/32)-2*floor((v(cp)+0.5)/64)) + v(stp)*(floor((v(ct)+0.5)/32)-2*floor((v(ct)+0.5)/64)))
Bt4 t4 0 V = {vdd}*((1-v(stp))*(floor((v(cp)+0.5)/16)-2*floor((v(cp)+0.5)/32)) + v(stp)*(floor((v(ct)+0.5)/16)-2*floor((v(ct)+0.5)/32)))
Bt3 t3 0 V = {vdd}*((1-v(stp))*(floor((v(cp)+0.5)/8)-2*floor((v(cp)+0.5)/16)) + v(stp)*(floor((v(ct)+0.5)/8)-2*floor((v(ct)+0.5)/16)))
Bt2 t2 0 V = {vdd}*((1-v(stp))*(floor((v(cp)+0.5)/4)-2*floor((v(cp)+0.5)/8)) + v(stp)*(floor((v(ct)+0.5)/4)-2*floor((v(ct)+0.5)/8)))
Bt1 t1 0 V = {vdd}*((1-v(stp))*(floor((v(cp)+0.5)/2)-2*floor((v(cp)+0.5)/4)) + v(stp)*(floor((v(ct)+0.5)/2)-2*floor((v(ct)+0.5)/4)))
Bt0 t0 0 V = {vdd}*((1-v(stp))*(floor(v(cp)+0.5)-2*floor((v(cp)+0.5)/2)) + v(stp)*(floor(v(ct)+0.5)-2*floor((v(ct)+0.5)/2)))

* ---- SAR outputs
* AEN = 0 holds ARST low for the DC sweeps
Vaen aen 0 0
Barst arst 0 V = v(apwl)*v(aen)
Vapwl apwl 0 PWL(0 {vdd} {3*tper} {vdd} {3*tper+1n} 0 {40*tper} 0 {40*tper+1n} {vdd}
+ {45*tper} {vdd} {45*tper+1n} 0)
Vcclk cmpclk 0 PWL(0 0 {39*tper} 0 {39*tper+1n} {vdd} {40*tper} {vdd} {40*tper+1n} 0
+ {79*tper} 0 {79*tper+1n} {vdd} {80*tper} {vdd} {80*tper+1n} 0)

* ---- the blocks
Xlad vdd 0 vrefh vrefl hi 0 0 0 0 0 0 0 0 0 vlad llatune_ladder
Xcore vdd 0 vlad out out fb ibias t5 t4 t3 t2 t1 t0 hi 0 arst vrefh llatune_core
Xbias vdd 0 ibias llatune_bias
Xcmp vdd 0 out vrefh cmpclk q llatune_comparator
Cq q 0 5f
Iinj 0 xcore.tn dc 0
Vsen sen 0 0
Bsrv 0 xcore.tn I = 1e-5*(v(out) - v(vrefh))*v(sen)
Cl out 0 {cload}
Cbk out bk 1n
Rbk bk vbk 1G
Vbk vbk 0 {vrefh}
Xbank bk varactor_bank

.control
set num_threads=1
save v(out) v(xcore.tn) v(q) v(vrefh)
* ---- the balance, found by operating points with SEN = 1: BSRV then drives TN from OUT - VREFH
* (1e-5 A/V), so that the current that balances a code is 1e-5 * (V(OUT) - V(VREFH))
alter vsen dc=1
alter vct dc=32
op
let ia = 1e-5*(v(out) - v(vrefh))
set ia = "$&ia"
alter vct dc=33
op
let ib = 1e-5*(v(out) - v(vrefh))
let istep = ib - $ia
let cbal = 32 - $ia/istep
let c = floor(cbal + 0.5)
let c1 = c + 1
set cbal = "$&cbal"
set c = "$&c"
set c1 = "$&c1"
alter vct dc=$c
op
let ione = 1e-5*(v(out) - v(vrefh))
let tntrip = v(xcore.tn)
let vth = v(vrefh)
set ione = "$&ione"
set tntrip = "$&tntrip"
set vth = "$&vth"
alter vct dc=$c1
op
let itwo = 1e-5*(v(out) - v(vrefh))
let istep = itwo - $ione
set itwo = "$&itwo"
set istep = "$&istep"
alter vsen dc=0
echo "trial_dc code_balance $cbal c $c i1 $ione i2 $itwo istep $istep tn_trip $tntrip vth $vth"
* ---- eight trials
set k = 0
foreach prev 1 -1
  foreach r 0.25 -0.25 0.5 -0.5
    let itest = $ione - ($r)*$istep
    let cprev = $c - 3*($prev)
    set itest = "$&itest"
    set cprev = "$&cprev"
    reset
    alter iinj dc=$itest
    alter vaen dc=1
    alter vcp dc=$cprev
    alter vct dc=$c
    tran 2n $&tstop 0 5n
    let tnss = v(xcore.tn)[0]
    let outss = v(out)[0]
    echo "trial_case $k prev $prev r $r cprev $cprev itest $itest tn_settled $&tnss out_settled $&outss"
    wrdata trial_$k v(out) v(xcore.tn) v(q)
    let kn = $k + 1
    set k = "$&kn"
  end
end
.endc
.end
