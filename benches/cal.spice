llatune cal: start-up from a VDD ramp, offset trim by the SAR in cosimulation, then the code
* VDD and the references ramp from 0 in 1 us; the bias starts by itself. rst_n is released at the
* rule's minimum: twait = 20 us after VDD reaches 1.62 V (or its final value, if lower); a run
* with --at twait=0 shows what an early release does (second review, case 1). The SAR
* (rtl/llatune_cal.sv through d_cosim and Icarus; build it with `make cosim`) trims the buffer,
* closes the loop and passes D = {code} to LD at done. The logic's outputs swing between VSS and
* VDD as VDD ramps; the clock runs on throughout (10 MHz, edges at 50 ns + k * 100 ns).
* Whole analog top (ladder, core, comparator, bias); OUT loaded with cload and the varactor bank;
* SENSE joined to OUT at the load. Writes cal.dat for benches/post_cal.py, which prints:
*   offset_mv      V(INP) - V(FB), INP the ladder output, averaged from 2 us to 4 us after done
*                  (cmpclk stays low after done)
*   idd_ua         mean current from VDD plus the current out of VREFH into the ladder, same window
*   trim_code      the final trim code; done_cycle: the clock edge of done, counted from rst_n
*   x_swing_mv     the largest |V(X) - V(G11)| while NULLEN is low after rst_n rises (R7)
*   x_min_v, x_high_margin_v, g11_min_v, g11_high_margin_v   the lowest level of V(X) and of
*                  V(G11) and their distance below VDD + 0.2 V, over the same window (R10)
*   out_jump_mv    OUT's largest move in the 8 cycles after NULLEN rises, from its level just
*                  before (R7: Mz's return, loop still open)
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6 code=512
.param tramp=1u
.param twait=20u
.param wait={twait}
.param trel={tramp*min(1.62, vdd)/vdd + wait}
.csparam tstop={trel + 256/fclk + 4.5u}
.include benches/varactor_bank.spice
.include cells/llatune.spice

* ---- supplies and references, ramped together
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vrh rh 0 PWL(0 0 {tramp} {vrefh})
Vrl rl 0 PWL(0 0 {tramp} {vrefl})
Rrh rh vrefh {rref}
Rrl rl vrefl {rref}

* ---- clock, reset and the user code (logic levels: the adc_bridge reads them at vdd/2)
Vclk clk 0 PULSE(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
Vrst rstn 0 PWL(0 0 {trel} 0 {trel+1n} {vdd})
Vd9 d9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
Vd8 d8 0 {vdd*(floor(code/256)-2*floor(code/512))}
Vd7 d7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}

* ---- the SAR in cosimulation
Ain [clk rstn cmpout d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+   [clk_d rstn_d q_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
Acal [clk_d rstn_d q_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+    [done_d cmpclk_d arst_d nullen_d cal_d tr5_d tr4_d tr3_d tr2_d tr1_d tr0_d
+     ld9_d ld8_d ld7_d ld6_d ld5_d ld4_d ld3_d ld2_d ld1_d ld0_d] llcal
.model llcal d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/llatune_cal_cosim.vvp"]
Aout [done_d cmpclk_d arst_d nullen_d cal_d tr5_d tr4_d tr3_d tr2_d tr1_d tr0_d
+     ld9_d ld8_d ld7_d ld6_d ld5_d ld4_d ld3_d ld2_d ld1_d ld0_d]
+    [done_f cmpclk_f arst_f nullen_f cal_f tr5_f tr4_f tr3_f tr2_f tr1_f tr0_f
+     ld9_f ld8_f ld7_f ld6_f ld5_f ld4_f ld3_f ld2_f ld1_f ld0_f] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
* the logic runs on VDD: its outputs follow the ramp
Bdone done 0 V = v(vdd)*v(done_f)/{vdd}
Bcmpclk cmpclk 0 V = v(vdd)*v(cmpclk_f)/{vdd}
Barst arst 0 V = v(vdd)*v(arst_f)/{vdd}
Bnullen nullen 0 V = v(vdd)*v(nullen_f)/{vdd}
Bcal cal 0 V = v(vdd)*v(cal_f)/{vdd}
Btr5 tr5 0 V = v(vdd)*v(tr5_f)/{vdd}
Btr4 tr4 0 V = v(vdd)*v(tr4_f)/{vdd}
Btr3 tr3 0 V = v(vdd)*v(tr3_f)/{vdd}
Btr2 tr2 0 V = v(vdd)*v(tr2_f)/{vdd}
Btr1 tr1 0 V = v(vdd)*v(tr1_f)/{vdd}
Btr0 tr0 0 V = v(vdd)*v(tr0_f)/{vdd}
Bld9 ld9 0 V = v(vdd)*v(ld9_f)/{vdd}
Bld8 ld8 0 V = v(vdd)*v(ld8_f)/{vdd}
Bld7 ld7 0 V = v(vdd)*v(ld7_f)/{vdd}
Bld6 ld6 0 V = v(vdd)*v(ld6_f)/{vdd}
Bld5 ld5 0 V = v(vdd)*v(ld5_f)/{vdd}
Bld4 ld4 0 V = v(vdd)*v(ld4_f)/{vdd}
Bld3 ld3 0 V = v(vdd)*v(ld3_f)/{vdd}
Bld2 ld2 0 V = v(vdd)*v(ld2_f)/{vdd}
Bld1 ld1 0 V = v(vdd)*v(ld1_f)/{vdd}
Bld0 ld0 0 V = v(vdd)*v(ld0_f)/{vdd}

* ---- the analog top
Xdut vdd 0 vrefh vrefl out out ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ tr5 tr4 tr3 tr2 tr1 tr0 cal nullen arst cmpclk cmpout llatune
Cl out 0 {cload}
Xbank out varactor_bank
.nodeset v(out)=0 v(xbank.w)=0 v(xbank.xvar.p2)=0

.control
set num_threads=1
save v(out) v(xdut.vlad) v(xdut.fb) v(xdut.xcore.x) v(xdut.xcore.g11) i(vdd) i(vrh)
+ v(done) v(nullen) v(cal) v(cmpclk) v(tr5) v(tr4) v(tr3) v(tr2) v(tr1) v(tr0) v(rstn) v(vdd)
+ v(xdut.xcore.vw)
tran 2n $&tstop 0 10n
set wr_vecnames
wrdata cal.dat v(out) v(xdut.vlad) v(xdut.fb) v(xdut.xcore.x) v(xdut.xcore.g11) i(vdd) i(vrh)
+ v(done) v(nullen) v(cal) v(cmpclk) v(tr5) v(tr4) v(tr3) v(tr2) v(tr1) v(tr0) v(rstn) v(vdd)
+ v(xdut.xcore.vw)
.endc
.end
