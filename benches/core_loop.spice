llatune core loop: loop gain of the core alone by Middlebrook's double injection at OUT-SENSE
* The drawn core (buffer and trim DAC) alone, as the core's locked row describes it: IBIAS from an
* ideal 10 uA sink, INP from an ideal source at {vin}, OUT loaded with cload and the varactor bank,
* SENSE joined to OUT at the load through the break, trim code 32, CAL = 0, NULLEN = 1, ARST = 0.
* Two copies of the core in one AC run (Feedback, Stability and Compensation, Section 11.4):
*   copy A, series voltage injection:  V(SENSE) = V(OUT) + Vinj,   Tv = -V(OUT)/V(SENSE)
*   copy B, shunt current injection into the break node N, joined to OUT and SENSE by 0 V
*           sources:                                                Ti = I(N->OUT)/I(N->SENSE)
* benches/post_loop.py combines them, T = (Tv*Ti - 1)/(Tv + Ti + 2), and prints pm_deg, fu_mhz,
* gm_db and t_dc_db. The varactor bank's line is coupled to OUT through 1 F and held at OUT's
* nominal level (2 * vin) through 1 GOhm, as in the whole chain's loop bench (the failures note).
.param vdd=1.8 cload=10e-12 vin=0.4 vrefh=0.65
.include benches/varactor_bank.spice
.nodeset v(outa)={2*vin} v(sensea)={2*vin} v(nb)={2*vin} v(outb)={2*vin} v(senseb)={2*vin}
+ v(fba)={vin} v(fbb)={vin}
Vdd vdd 0 {vdd}
Vin inp 0 {vin}
Vrh vrefh 0 {vrefh}
Vbk vbk 0 {2*vin}
Vt5 t5 0 {vdd}
Vt0 t0 0 0
Vcal cal 0 0
Vnul nul vdd 0
* copy A: voltage injection
Iba iba 0 10u
Xa vdd 0 inp outa sensea fba iba t5 t0 t0 t0 t0 t0 cal nul t0 vrefh llatune_core
Vinj sensea outa dc 0 ac 1
Cla outa 0 {cload}
Cbka outa bka 1
Rbka bka vbk 1G
Xbanka bka varactor_bank
* copy B: current injection
Ibb ibb 0 10u
Xb vdd 0 inp outb senseb fbb ibb t5 t0 t0 t0 t0 t0 cal nul t0 vrefh llatune_core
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
