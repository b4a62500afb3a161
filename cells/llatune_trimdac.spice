* llatune_trimdac: 6-bit binary current trim DAC of the buffer's first stage.
*
* 63 unit current sinks in binary groups, each group steered by its bit to TN (bit = 1: pulls
* M6's gate down, raises OUT in open loop) or to TP (the mirror's diode side, which lowers OUT).
* The input-referred step is 2 * unit / gm1.
* A unit is eight nfet_01v8 w=1 l=20 in series under one gate VBTU: nfet_01v8 has the kit's
* smallest threshold mismatch (3.36 mV.um); the 160 um2 stack at 48 nA (tt) sits in strong
* inversion, where only length lowers the current's mismatch: the major carry's error reads
* 1.9 % of a step (sd, 20 seeds, tt; four in series read 4.7 %; design review R11, R33). Twelve
* in series lowered ss's step by 5 % (MC's headroom) for no gain in the carry (Design failures).
* The units sit below TP and TN, a mirror VGS above VSS, where the stack is saturated.
* The unit's weight follows gm1 (design review R12, R26, plan changes section 20): the beta-
* multiplier bias makes the pair's gm1 about 1/RS, so the unit current is set mostly by VREFH over
* RT, a res_high_po of RS's kind (VI loop: XOA..XOLB, XMN, RT), and 19 % by a copy of PB (XBP
* stack, XDO, XMX); the mix sets ss's and ff's mean step about equal, 0.8 to 1.6 % above tt's
* (0.2653, 0.2674, 0.2696 mV at tt, ss, ff; trim bench, 20 seeds, extracted core). At tt it
* rises 3 to 8 % from -40 C to 85 C and falls 7 to 12 % from 1.62 V to 1.98 V with the bias
* current; with VREFH at 0.55 V it is 13 % smaller, at 0.35 V 39 % (the fine range's issue)
* (trim bench, nominal, run with XMX still on Q: the step then within 0.7 % of today's).
* MP and MC copy the loop's current at 4:1 into VBA, the diode of 8 units; a native follower
* (XHLP) drives VBT, and through XRF the 72 units' gates (about 90 pF) on VBTU, so that VBTU is
* within 1 mV by 23 to 25 us after VDD's ramp (the trim's first decision is at about 25 us): XRF
* keeps the units' gates out of the follower's loop, which sees only the diode's; XPDN's 3 to
* 4 uA pulls VBT back after the start-up's overshoot, and XCBA on VBA damps the loop (Design
* failures). The native device leaves VBA 0.1 V over VBT, so MC keeps its room at ss.
* One more unit sinks from TP only while CAL is high: it lowers the open-loop OUT by half a step,
* so that the SAR, which keeps a trial bit while OUT is below VREFH, ends on the nearest code;
* with CAL low it sinks from VDD so that it stays saturated.
* A group of 2^b units is eight instances with m=2^b: its mismatch is one draw of the whole
* group's area, as the sum of independent units would be.

.subckt llatune_trimdac VDD VSS PB TP TN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL VREFH
* ---- the unit's reference: VREFH over RT, plus a copy of PB
XBP1  BP1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2          $ five of PB's units in series: 0.88 uA (tt)
XBP2  BP2 PB BP1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XBP3  BP3 PB BP2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XBP4  BP4 PB BP3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XBP5  ND PB BP4 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XDO   ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4       $ diode of the copy
XOT   OS ND VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4       $ OTA tail, 0.85 uA
XOA   OA VREFH OS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=2 mult=2  $ OTA pair: 0.55 to 0.65 V in; tail node 0.15 V or more at ss, -40 C
XOB   OO Q OS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 m=2 mult=2
XOLA  OA OA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4             $ OTA load
XOLB  OO OA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
XOC   VSS OO VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10              $ ~1 pF: OO dominant, Q (1/gm of XMN) far above
XMN   GP OO Q VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1                $ follower: holds Q at VREFH (triode at ss is fine)
XRT0  Q RT1 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15   $ RT: 12 x 41.15 um of w=0.35, 503 kOhm, 1.29 uA at 0.65 V (tt); sets the tt range
XRT1  RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT2  RT2 RT3 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT3  RT3 RT4 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT4  RT4 RT5 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT5  RT5 RT6 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT6  RT6 RT7 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT7  RT7 RT8 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT8  RT8 RT9 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT9  RT9 RT10 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT10 RT10 RT11 VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XRT11 RT11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=41.15
XMX   GP ND VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4                  $ the PB share: 0.29 uA into MP, 19 % of its current (ss against ff, trim bench); at GP, outside the VI loop
XMPA  MPS GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=12 m=4 mult=4   $ MP, four units of two in series: 1.56 uA at tt
XMPB  GP GP MPS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=12 m=4 mult=4
XMCA  MCS GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=12               $ MC, one unit: 192 um2, 0.39 uA into VBA
XMCB  VBA GP MCS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=12
* ---- the units' gates
XHLP  VDD VBA VBT VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9         $ helper, native: VBA only 0.1 to 0.25 V over VBT, so MC keeps its room
XPDN  VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1                $ the helper's standing current, 3 to 4 uA: pulls VBT back after start-up's overshoot
XRF   VBT VBTU VSS sky130_fd_pr__res_high_po w=0.35 l=20             $ ~20 kOhm to the units' gates (~90 pF): the helper's loop sees the diode's gates alone
XCBA  VSS VBA VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=15               $ ~2 pF on VBA: VBA's pole well under VBT's, or the loop rings (Design failures)
XDBA  VBA VBT DB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8  $ diode of 8 units
XDBB  DB1 VBT DB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XDBC  DB2 VBT DB3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XDBD  DB3 VBT DB4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XDBE  DB4 VBT DB5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XDBF  DB5 VBT DB6 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XDBG  DB6 VBT DB7 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XDBH  DB7 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU5A  D5 VBTU U51 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32  $ 32 unit(s)
XU5B  U51 VBTU U52 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XU5C  U52 VBTU U53 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XU5D  U53 VBTU U54 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XU5E  U54 VBTU U55 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XU5F  U55 VBTU U56 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XU5G  U56 VBTU U57 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XU5H  U57 VBTU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XSN5  D5 TRIM5 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM5=1
XSP5  D5 TB5 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM5=0
XIN5  TB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP5  TB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU4A  D4 VBTU U41 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16  $ 16 unit(s)
XU4B  U41 VBTU U42 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XU4C  U42 VBTU U43 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XU4D  U43 VBTU U44 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XU4E  U44 VBTU U45 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XU4F  U45 VBTU U46 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XU4G  U46 VBTU U47 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XU4H  U47 VBTU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XSN4  D4 TRIM4 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM4=1
XSP4  D4 TB4 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM4=0
XIN4  TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP4  TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU3A  D3 VBTU U31 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8  $ 8 unit(s)
XU3B  U31 VBTU U32 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU3C  U32 VBTU U33 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU3D  U33 VBTU U34 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU3E  U34 VBTU U35 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU3F  U35 VBTU U36 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU3G  U36 VBTU U37 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU3H  U37 VBTU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XSN3  D3 TRIM3 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM3=1
XSP3  D3 TB3 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM3=0
XIN3  TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP3  TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU2A  D2 VBTU U21 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4  $ 4 unit(s)
XU2B  U21 VBTU U22 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XU2C  U22 VBTU U23 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XU2D  U23 VBTU U24 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XU2E  U24 VBTU U25 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XU2F  U25 VBTU U26 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XU2G  U26 VBTU U27 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XU2H  U27 VBTU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XSN2  D2 TRIM2 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM2=1
XSP2  D2 TB2 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM2=0
XIN2  TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP2  TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU1A  D1 VBTU U11 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2  $ 2 unit(s)
XU1B  U11 VBTU U12 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XU1C  U12 VBTU U13 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XU1D  U13 VBTU U14 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XU1E  U14 VBTU U15 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XU1F  U15 VBTU U16 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XU1G  U16 VBTU U17 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XU1H  U17 VBTU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XSN1  D1 TRIM1 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM1=1
XSP1  D1 TB1 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM1=0
XIN1  TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP1  TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU0A  D0 VBTU U01 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1  $ 1 unit(s)
XU0B  U01 VBTU U02 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XU0C  U02 VBTU U03 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XU0D  U03 VBTU U04 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XU0E  U04 VBTU U05 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XU0F  U05 VBTU U06 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XU0G  U06 VBTU U07 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XU0H  U07 VBTU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XSN0  D0 TRIM0 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM0=1
XSP0  D0 TB0 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM0=0
XIN0  TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP0  TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* ---- half-step unit: from TP while CAL, else from VDD
XUHA  DH VBTU UH1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1  $ one unit = half a step
XUHB  UH1 VBTU UH2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XUHC  UH2 VBTU UH3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XUHD  UH3 VBTU UH4 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XUHE  UH4 VBTU UH5 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XUHF  UH5 VBTU UH6 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XUHG  UH6 VBTU UH7 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XUHH  UH7 VBTU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XSPH  DH CAL TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XSDH  DH CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15       $ from VDD while CAL is low
.ends llatune_trimdac
