* llatune_buffer: gain-of-two two-stage Miller buffer of the tuning DAC.
*
* Stage 1, as the specification gives it: a pfet_01v8_lvt pair (L >= 0.35 um) into an
* nfet_01v8_lvt mirror load. TP is the mirror's diode side, TN its output and M6's gate; the trim
* DAC sinks its units from TP and TN (a unit taken from TN raises OUT, one from TP lowers it).
* Stage 2: the common-source nfet_01v8_lvt M6 with the pfet source I7, which carries M6 and the
* divider. Cc (cap_mim_m3_1) runs from OUT to X and the triode nfet_01v8_lvt Mz from X to M6's
* gate (TN). Mz's gate comes from a replica of M6 (M11, at M6's density at code 1023) under a copy
* of Mz (M10).
* CAL: FB->INN open, INP->INN closed. NULLEN low: Mz's gate to VSS, and X clamped to XR, a
* push-pull copy of the replica's G11 level (MF sources, MD sinks) that carries Cc*dOUT/dt while
* OUT slews in trim (design review R10); XR stays biased after trim.
* ARST high (in trim, across each change of trial bit): the second stage reset to the trip, in
* two phases: TN to G11 with X clamped (phase A), then OUT servoed to VREFH through TN with X on
* TN and Cc as the servo's Miller capacitor (phase B); each trial starts at the comparator's trip
* (trial bench, design review R32, R36, R37).
* The buffer holds the only diode for IBIAS; PB is its filtered gate voltage, given to the trim
* DAC. All pfet sources here copy PB's unit: pfet_01v8_lvt w=32 l=2, 5 uA each (the diode is two
* units at 10 uA), at a density low enough for the tail's headroom at ss; pfet_01v8 would need
* about 1.2 V of VSG (gm/ID tables) and leave no headroom at 1.62 V.
* X and G11 are ports so that the core names them (the cal bench probes them on the drawn core);
* VREFH is the servo's reference.

.subckt llatune_buffer VDD VSS INP OUT SENSE FB IBIAS PB TP TN CAL NULLEN ARST X G11 VREFH VW

* ---- bias: the only diode for IBIAS, and its filtered gate PB
XMPB  IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=2 mult=2 $ diode, 10 uA from the bias block (two PB units); L=2 for mirror accuracy
XRPB  IBIAS PB VSS sky130_fd_pr__res_high_po w=0.35 l=55          $ ~50 kOhm: with the gates on PB (about 27 pF, mostly to VDD), CPB and CPC, a corner near 60 kHz referred to VDD, against the bias block's current, which moves about 20 %/V with VDD (psrr bench, design review R43); a longer time constant (200 kOhm, or more capacitance on 100 kOhm) lets OUT's step kick PB through I7's gate-drain capacitance and fails the settling row at ss (step bench)
XCPB  PB VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30                 $ ~1.8 pF from PB to VDD
XCPC  VDD PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 m=34 mult=34  $ ~27 pF from PB to VDD (an inverted pfet, VSG = PB's 0.8 V): PB's wiring to other nets (OUT, VSS) divides its ripple against VDD, and this capacitor outweighs it
XSPN  IBIAS CAL PB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15         $ RPB bridged while CAL is high (power-up to the end of the trim), so that PB has settled at the trim
XSPP  IBIAS CALB PB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15

* ---- stage 1: tail, pair, mirror
XMT   S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=12 mult=12     $ 60 uA tail (12 units at 10 uA); 96 mV above saturation at ss, -40 C, 1.62 V, OUT = 1.3 V (op bench)
XM1   TN INP S VW sky130_fd_pr__pfet_01v8_lvt w=16 l=6 m=24 mult=24     $ INP side into TN: W.L = 2304 um2 (sigma VT 0.23 mV); l=6 for gm/gds; in its own well VW
XM2   TP INN S VW sky130_fd_pr__pfet_01v8_lvt w=16 l=6 m=24 mult=24     $ INN side into TP; matched to XM1

* ---- the pair's well VW: VDD's level at DC (the body effect gives the pair its room at
* INP = 0.15 V), its AC held to VSS (design review R41, R44)
XRW   VDD VW VSS sky130_fd_pr__res_high_po w=0.35 l=220               $ ~200 kOhm: with CW a corner near 13 kHz
XCW   VSS VW VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=64 mult=64     $ ~50 pF (7.9 fF/um2 in inversion): the well an AC ground across the loop's band
XSW   VW CALB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15              $ VW on VDD while CAL is high (from power-up to the end of the trim): the well at VDD's level at done
XM3   TP TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=4 m=12 mult=12     $ mirror diode, 30 uA at gm/ID 17 (tables, tt): its VGS (TP) sits at M6's VGS (TN) within 10 mV, so both halves of the pair keep the same room, 140 mV or more at INP = 0.15 V, ff, 85 C, 1.62 V, and the input-referred error moves 0.07 mV at most over INP (cm bench, design review R14)
XM4   TN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=4 m=12 mult=12     $ mirror output; matched to XM3

* ---- stage 2
XM6   OUT TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 m=48 mult=48   $ M6, weak inversion for gm6; l=2 for gm6/gds6 (open-loop gain 74.8 dB at ff, 85 C, 1.62 V, trim bench) and a VGS that the mirror meets; 140 uA (ss, -40 C, 1.62 V, code 1023) to 379 uA (ff, 85 C, 1.98 V, code 0), op bench
XM7   OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=52 mult=52    $ I7 = 52 units, 250 uA at tt: M6 keeps 140 uA at ss, -40 C, 1.62 V, code 1023 (R3, op bench)
* ---- Miller compensation and nulling
XCC   X OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=6 mult=6             $ Cc ~9 pF, top plate on X (R22): phase margin 58 deg or more (loop bench, extracted core, every corner and crossing; 58.2 at ff, 85 C, 1.62 V, code 1023)
XMZ   X ZG TN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 m=2 mult=2     $ triode, its resistance set by its W/L against XM10 (drawn as 4 fingers of w=20)
* replica: M11 at M6's density at code 1023 (15 uA on 1/12 of M6), M10 a copy of Mz's gate drive
XMR   ZB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 m=3 mult=3      $ 15 uA at tt
XM10  ZB ZB G11 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=1 mult=1      $ diode; Mz's gate = VGS11 + VGS10
XM11  G11 G11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 m=4 mult=4   $ 1/12 of M6 at 15 uA: M6's density at about 180 uA (code 1023 at tt)
* X's clamp reference XR: MF a copy of M10 (gate on ZB), MD a copy of M11, so XR sits at G11's
* level with 15 uA standing; MF sources and MD sinks Cc*dOUT/dt while OUT slews in trim (R10).
* It stays on after trim (15 uA) so that XR is always defined and the open clamp switch sees only
* the small difference between TN's and G11's levels.
XMF   VDD ZB XR VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=1 mult=1      $ follower, copy of XM10
XMD   XR XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 m=4 mult=4     $ diode, copy of XM11
* NULLEN switches: Mz's gate follows ZB when NULLEN=1, else VSS; X clamped to XR when NULLEN=0
XTZN  ZB NULLEN ZG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15       $ transmission gate to Mz's gate
XTZP  ZB NULLB ZG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15         $ ZB ~1.1 V: the pfet half passes it
XMZO  ZG NULLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15        $ Mz off while NULLEN=0
XMXC  X CLMP XR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15      $ clamp of X (R7, R10), with XMXP a transmission gate
XMXP  X CLMPB XR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15

* ---- trial reset (ARST), two phases: A (ARST's first ~70 ns) TN to G11 with X clamped; B (the
* rest) a transconductor from OUT - VREFH into TN, Miller-compensated by Cc with X on TN
XRG6  TN RSA G11 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5          $ phase A; l=0.5 for low leakage into TN when off
XSX   X RSB TN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5           $ phase B: Cc from OUT to TN
XRT   RT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=16 mult=16   $ tail: 16 PB units at half their W and L
XRS   RS RSBB RT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15              $ tail switch, on in phase B
XRSD  RS RSBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15           $ pair's source to VSS otherwise
XRA   RA OUT RS VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5            $ OUT side
XRB   TN VREFH RS VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5          $ VREFH side, into TN
XRMA  RA RA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1                   $ mirror diode
XRMB  TN RA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1                   $ mirror output, from TN; regular Vt for little leakage into TN
XRMO  RA RSBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15           $ mirror off outside phase B
* phase timing: ARSTB through RDL into CDL; ARSTD follows ARST about 70 ns late
XRDL  ARSTB DL VSS sky130_fd_pr__res_high_po w=0.35 l=130
XCDL  VSS DL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
XI6N  ARSTD DL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI6P  ARSTD DL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI7N  ARSTDB ARSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI7P  ARSTDB ARSTD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* RSA = NOR(ARSTB, ARSTD), RSB = NOR(ARSTB, ARSTDB), RSBB = NOT RSB
XI8N1 RSA ARSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI8N2 RSA ARSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI8P1 RSAN ARSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XI8P2 RSA ARSTD RSAN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XI9N1 RSB ARSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI9N2 RSB ARSTDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI9P1 RSBN ARSTB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XI9P2 RSB ARSTDB RSBN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XI10N RSBB RSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI10P RSBB RSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* CLMP = NOR(NULLEN, RSB): X clamped in trim except in phase B
XI4N1 CLMP NULLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI4N2 CLMP RSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI4P1 CN NULLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XI4P2 CLMP RSB CN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XI5N  CLMPB CLMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI5P  CLMPB CLMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15

* ---- feedback divider and input switches
* R1 and R2 (25 kOhm each, four equal units in series: drawn interdigitated A B B A A B B A
* between two dummies). 25 kOhm, not the plan's 10: the divider loads M6, and with 15 kOhm the
* open-loop gain at ff, 85 C, 1.62 V was 74.2 dB (trim bench; 73.2 dB with 10 kOhm), too close to
* the 74 dB of design review R1 (the failures note). R1||R2 = 12.5 kOhm gives 31 nV/rtHz at OUT
* at 85 C; it also leaves M6 26 uA (1.3 V / 50 kOhm) at code 1023.
XR1A  SENSE R1B VSS sky130_fd_pr__res_high_po w=2.85 l=55
XR1B  R1B R1C VSS sky130_fd_pr__res_high_po w=2.85 l=55
XR1C  R1C R1D VSS sky130_fd_pr__res_high_po w=2.85 l=55
XR1D  R1D FB VSS sky130_fd_pr__res_high_po w=2.85 l=55
XR2A  FB R2B VSS sky130_fd_pr__res_high_po w=2.85 l=55
XR2B  R2B R2C VSS sky130_fd_pr__res_high_po w=2.85 l=55
XR2C  R2C R2D VSS sky130_fd_pr__res_high_po w=2.85 l=55
XR2D  R2D VSS VSS sky130_fd_pr__res_high_po w=2.85 l=55
XCFF  FB SENSE sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 mult=4             $ ~7 pF: with R1 = R2, matches the pair's ~7 pF of gate at INN (a compensated divider)
XSFB  FB CALB INN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15         $ FB->INN, open in CAL; Ron ~300 ohm
XSIN  INP CAL INN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15         $ INP->INN, closed in CAL

* ---- local inverters (digital levels VDD/VSS)
XI1N  CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI1P  CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI2N  NULLB NULLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI2P  NULLB NULLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI3N  ARSTB ARST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI3P  ARSTB ARST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends llatune_buffer
