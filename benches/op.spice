llatune op: operating points of the buffer's devices in the whole chain, on the schematic blocks
* The analog top's blocks joined as in cells/llatune.spice, with the core written out as its two
* schematic blocks (llatune_buffer and llatune_trimdac) so that the devices' operating points can
* be read by name once the core is drawn (an extracted core's devices are renumbered). The code
* comes in on LD9..LD0 from {code}; trim code 32, loop closed (SENSE joined to OUT), CAL = 0,
* NULLEN = 1, comparator clock stopped low; OUT loaded with cload and the varactor bank, whose
* line is coupled through 1 F and held at OUT's nominal level through 1 GOhm (the failures note).
* Prints:
*   i_m6_ua      M6's drain current; i_m7_ua I7's; i_div_ua = I7 - M6, the divider's (design review R3)
*   headroom_mv  least |VDS| - |VDSAT| over the buffer's saturated devices, the replica source
*                XMR included (R3, R6), and the trim DAC's MC (XMCB, into VBA: the trim weight's
*                headroom, design review R33); hr_<device>_mv each of them
*   vout_v       OUT at this code
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6 code=512
.param vl={vrefl+(vrefh-vrefl)*code/1024}
.include benches/varactor_bank.spice
.nodeset v(out)={2*vl} v(vlad)={vl} v(fb)={vl} v(ibias)={vdd-0.78} v(pb)={vdd-0.78}
+ v(tp)=0.55 v(tn)=0.55 v(xbuf.s)={vl+0.7} v(xbuf.inn)={vl}
+ v(xbias.a)=0.58 v(xbias.b2)={vdd-1.28} v(xbias.s)=0.05 v(xbias.st)=0
Vdd vdd 0 {vdd}
Vbk vbk 0 {2*vl}
Vrh rh 0 {vrefh}
Vrl rl 0 {vrefl}
Rrh rh vrefh {rref}
Rrl rl vrefl {rref}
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
Vt5 t5 0 {vdd}
Vt0 t0 0 0
Vcal cal 0 0
Vnul nul vdd 0
Vclk clk 0 0
Xlad vdd 0 vrefh vrefl ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 vlad llatune_ladder
Xbuf vdd 0 vlad out out fb ibias pb tp tn cal nul t0 x g11 vrefh vw llatune_buffer
Xtd  vdd 0 pb tp tn t5 t0 t0 t0 t0 t0 cal vrefh llatune_trimdac
Xcmp vdd 0 out vrefh clk q llatune_comparator
Xbias vdd 0 ibias llatune_bias
Cl out 0 {cload}
Cbk out bk 1
Rbk bk vbk 1G
Xbank bk varactor_bank
.control
set num_threads=1
op
let vout_v = v(out)
echo "vout_v = $&vout_v"
let i_m6_ua = @m.xbuf.xm6.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let i_m7_ua = abs(@m.xbuf.xm7.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let i_div_ua = i_m7_ua - i_m6_ua
echo "i_m6_ua = $&i_m6_ua"
echo "i_m7_ua = $&i_m7_ua"
echo "i_div_ua = $&i_div_ua"
let hrmin = 1e4
let hr_xmt_mv = (abs(@m.xbuf.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "hr_xmt_mv = $&hr_xmt_mv"
let hrmin = min(hrmin, hr_xmt_mv)
let hr_xm1_mv = (abs(@m.xbuf.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "hr_xm1_mv = $&hr_xm1_mv"
let hrmin = min(hrmin, hr_xm1_mv)
let hr_xm2_mv = (abs(@m.xbuf.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "hr_xm2_mv = $&hr_xm2_mv"
let hrmin = min(hrmin, hr_xm2_mv)
let hr_xm3_mv = (abs(@m.xbuf.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "hr_xm3_mv = $&hr_xm3_mv"
let hrmin = min(hrmin, hr_xm3_mv)
let hr_xm4_mv = (abs(@m.xbuf.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "hr_xm4_mv = $&hr_xm4_mv"
let hrmin = min(hrmin, hr_xm4_mv)
let hr_xm6_mv = (abs(@m.xbuf.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbuf.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "hr_xm6_mv = $&hr_xm6_mv"
let hrmin = min(hrmin, hr_xm6_mv)
let hr_xm7_mv = (abs(@m.xbuf.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "hr_xm7_mv = $&hr_xm7_mv"
let hrmin = min(hrmin, hr_xm7_mv)
let hr_xmr_mv = (abs(@m.xbuf.xmr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbuf.xmr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "hr_xmr_mv = $&hr_xmr_mv"
let hrmin = min(hrmin, hr_xmr_mv)
let hr_xmcb_mv = (abs(@m.xtd.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtd.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
echo "hr_xmcb_mv = $&hr_xmcb_mv"
let hrmin = min(hrmin, hr_xmcb_mv)
echo "headroom_mv = $&hrmin"
.endc
.end
