llatune noise: output noise density of the whole chain at OUT, 10 kHz to 1 MHz
* The analog top (ladder, core, comparator, bias) at the row's code, trim code 32, loop closed
* (SENSE joined to OUT at the load), NULLEN = 1, CAL = 0, comparator clock stopped low; OUT loaded
* with cload and the varactor bank. VREFH and VREFL come from ideal sources through rref.
* .noise at OUT, 20 points a decade; writes noise.dat (frequency, density in V/rtHz),
* noise_spectra.dat (each device's density) and noise_contributions.txt (each device's noise over
* the band) for benches/post_noise.py, which prints vn_uvrms (10 kHz to 1 MHz), vn100k_nv
* (100 kHz) and each block's share. This deck prints ngspice's own integral over the same band
* as vn_ngspice_uvrms.
* The varactor bank's line is coupled to OUT through 1 F and held at OUT's nominal DC level
* (2 * V(INP), from an ideal source through 1 GOhm): it loads OUT as if joined from 10 Hz up,
* and the operating point is found by Newton's method, which the bank's model defeats when
* joined at DC (Design failures). So an unstable loop (a planted fault) is still measured at
* its equilibrium rather than at a snapshot of its oscillation.
.param vdd=1.8 vrefh=0.65 vrefl=0.15 rref=5 cload=10e-12 fclk=10e6 code=512
.param vl={vrefl+(vrefh-vrefl)*code/1024}
.include benches/varactor_bank.spice
.include cells/llatune.spice
.nodeset v(out)={2*vl}
+
+ v(xdut.vlad)={vl} v(xdut.fb)={vl} v(xdut.ibias)={vdd-0.78} v(xdut.xcore.pb)={vdd-0.78}
+ v(xdut.xcore.tp)=0.55 v(xdut.xcore.tn)=0.55
+ v(xdut.xbias.a)=0.58 v(xdut.xbias.b2)={vdd-1.28} v(xdut.xbias.s)=0.05 v(xdut.xbias.st)=0
Vdd vdd 0 {vdd}
Vbk vbk 0 {2*vl}
Vrh rh 0 dc {vrefh} ac 1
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
Xdut vdd 0 vrefh vrefl out out ld9 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ t5 t0 t0 t0 t0 t0 cal nul t0 clk q llatune
Cl out 0 {cload}
Cbk out bk 1
Rbk bk vbk 1G
Xbank bk varactor_bank
.control
set num_threads=1
noise v(out) Vrh dec 20 10k 1meg 1
setplot noise1
wrdata noise.dat onoise_spectrum
set wr_vecnames
set wr_singlescale
wrdata noise_spectra.dat all
unset wr_singlescale
unset wr_vecnames
setplot noise2
let vn_ngspice_uvrms = onoise_total*1e6
echo "vn_ngspice_uvrms = $&vn_ngspice_uvrms"
print all > noise_contributions.txt
.endc
.end
