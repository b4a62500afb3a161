* llatune_cal in ngspice through d_cosim (Icarus): smoke bench of the start-up trim
* Build first: benches/cosim_build.sh (build/rtl/llatune_cal_cosim.vvp).
* signoff replaces $ROOT with the project's root. By hand, from the root:
*   sed "s|\$ROOT|$PWD|" benches/cosim_smoke.spice > build/cosim_smoke.sp && ngspice -b build/cosim_smoke.sp
* The comparator is behavioural: an ideal open-loop buffer whose needed trim is
* xneed steps, latched on cmpclk's rising edge. Expected: trim = floor(xneed + 0.5).

.param vdd=1.8 fclk=10e6 code=512
.param xneed=21.3       $ the buffer's offset in trim steps (behavioural)
.param trel=2u          $ rst_n released here, midway between two clock edges

Vdd vdd 0 {vdd}

* ---- analog stimuli, as the cal bench has them ----
Vclk  clk  0 PULSE(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
Vrst  rstn 0 PWL(0 0 {trel} 0 {trel+1n} {vdd})
Vd9 d9 0 {vdd*(floor(code/512)-2*floor(code/1024))}
Vd8 d8 0 {vdd*(floor(code/256)-2*floor(code/512))}
Vd7 d7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 d0 0 {vdd*(code-2*floor(code/2))}

* ---- analog in: one adc_bridge for all 13 inputs, threshold vdd/2, 100 ps ----
Ain [clk rstn q d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+   [clk_d rstn_d q_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* ---- the logic: din = {clk, rst_n, cmp, d[9:0]}, dout = {done, cmpclk, arst, nullen, cal, trim, ld} ----
Acal [clk_d rstn_d q_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+    [done_d cmpclk_d arst_d nullen_d cal_d tr5_d tr4_d tr3_d tr2_d tr1_d tr0_d
+     ld9_d ld8_d ld7_d ld6_d ld5_d ld4_d ld3_d ld2_d ld1_d ld0_d] llcal
.model llcal d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/llatune_cal_cosim.vvp"]

* ---- digital out to VDD-level analog nets, 100 ps edges ----
Aout [done_d cmpclk_d arst_d nullen_d cal_d tr5_d tr4_d tr3_d tr2_d tr1_d tr0_d
+     ld9_d ld8_d ld7_d ld6_d ld5_d ld4_d ld3_d ld2_d ld1_d ld0_d]
+    [done cmpclk arst nullen cal tr5 tr4 tr3 tr2 tr1 tr0 ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ---- behavioural buffer and comparator ----
* trim code as a voltage (1 V per step), and the open-loop output in steps:
* the half-step unit, on while cal, moves the trial point down by half a step
Btc tc 0 V = 32*u(v(tr5)-{vdd/2}) + 16*u(v(tr4)-{vdd/2}) + 8*u(v(tr3)-{vdd/2})
+          + 4*u(v(tr2)-{vdd/2}) + 2*u(v(tr1)-{vdd/2}) + u(v(tr0)-{vdd/2})
Bamp amp 0 V = v(tc) - 0.5*u(v(cal)-{vdd/2}) - {xneed}
Acmp [amp cmpclk] [amp_d cmpclk_in] a2dcmp
.model a2dcmp adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p
* the StrongARM: decides on cmpclk's rising edge and holds Q
Aff amp_d cmpclk_in NULL NULL q_dff NULL sa_latch
.model sa_latch d_dff clk_delay=200p set_delay=100p reset_delay=100p ic=0
Aq [q_dff] [q] d2a

* ---- read-outs ----
Bld ldc 0 V = 512*u(v(ld9)-{vdd/2}) + 256*u(v(ld8)-{vdd/2}) + 128*u(v(ld7)-{vdd/2})
+           + 64*u(v(ld6)-{vdd/2}) + 32*u(v(ld5)-{vdd/2}) + 16*u(v(ld4)-{vdd/2})
+           + 8*u(v(ld3)-{vdd/2}) + 4*u(v(ld2)-{vdd/2}) + 2*u(v(ld1)-{vdd/2}) + u(v(ld0)-{vdd/2})
Bdn dn 0 V = v(done)/{vdd}
Bcc cc 0 V = v(cmpclk)/{vdd}
Bnl nl 0 V = v(nullen)/{vdd}
Bcl cl 0 V = v(cal)/{vdd}

.control
set num_threads=1
save v(tc) v(ldc) v(dn) v(cc) v(nl) v(cl)
tran 5n 32u
meas tran t_done when v(dn)=0.5 rise=1
meas tran t_nullen when v(nl)=0.5 rise=1
meas tran t_calow when v(cl)=0.5 fall=1
meas tran ld_trim_code find v(ldc) at=20u
meas tran cmpclk_last when v(cc)=0.5 rise=6
let done_us = t_done*1e6
let nullen_us = t_nullen*1e6
let cal_low_us = t_calow*1e6
let cmpclk6_us = cmpclk_last*1e6
let n = length(v(tc))
let trim_code = v(tc)[n-1]
let ld_code = v(ldc)[n-1]
let ld_during_trim = ld_trim_code
print done_us nullen_us cal_low_us cmpclk6_us
print trim_code ld_code ld_during_trim
.endc
.end
