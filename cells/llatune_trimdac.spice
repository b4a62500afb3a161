* llatune_trimdac: 6-bit binary current trim DAC of the buffer's first stage.
*
* 63 unit current sinks in binary groups, each group steered by its bit to TN (bit = 1: pulls
* M6's gate down, raises OUT in open loop) or to TP (the mirror's diode side, which lowers OUT).
* A unit is four nfet_01v8 w=1 l=20 in series under one gate VBT (l=20 is the kit's longest
* bin): nfet_01v8 has the kit's smallest threshold mismatch (3.36 mV.um), and the 80 um2 stack
* keeps the steps over the seeds (design review R11; rows trim_step, trim_dnl and trim_range, 20
* seeds a corner: their figures are in the README's results). The units sit below TP and TN, a
* mirror VGS above VSS, where a stack at 39 nA is saturated.
* VBT: a diode of 18 units fed at VBA by a copy of PB's unit at 4.5/32 of its width (0.7 uA at
* tt), so a unit carries about 39 nA; the diode copies PB (design review R5: the buffer keeps the
* only diode of IBIAS). XHLP, a follower from VBA, drives the 82 units' gates (about 50 pF): a
* diode alone charged them in 45 us at ss, while the trim starts 20 us after power-up, and 6 of 60
* seeds trimmed on a half-settled VBT (Design failures); with XHLP VBT settles in about 9 us at ss.
* XPDN gives XHLP a standing current; the MOS capacitor XCBA on VBA makes the diode-follower loop
* settle instead of ring. The input-referred step is 2 * unit / gm1.
* One more unit sinks from TP only while CAL is high: it lowers the open-loop OUT by half a step,
* so that the SAR, which keeps a trial bit while OUT is below VREFH, ends on the nearest code;
* with CAL low it sinks from VDD so that it stays saturated.
* A group of 2^b units is four instances with m=2^b: its mismatch is one draw of the whole
* group's area, as the sum of independent units would be.

.subckt llatune_trimdac VDD VSS PB TP TN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
* ---- bias of the units
XMBT  VBA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=2 m=1 mult=1   $ 4.5/32 of PB's unit (w=32 l=2): 0.7 uA at tt
XHLP  VDD VBA VBT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1                 $ helper: drives the units' gates
XPDN  VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1                    $ the helper's standing current
XCBA  VSS VBA VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=15                  $ ~2 pF on VBA: VBA's pole well under VBT's, or the loop rings (Design failures)
XDBA VBA VBT DB1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=18 mult=18  $ diode of 18 units
XDBB DB1 VBT DB2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=18 mult=18
XDBC DB2 VBT DB3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=18 mult=18
XDBD DB3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=18 mult=18
XU5A D5 VBT U51 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32  $ 32 unit(s)
XU5B U51 VBT U52 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XU5C U52 VBT U53 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XU5D U53 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=32 mult=32
XSN5 D5 TRIM5 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM5=1
XSP5 D5 TB5 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM5=0
XIN5 TB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP5 TB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU4A D4 VBT U41 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16  $ 16 unit(s)
XU4B U41 VBT U42 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XU4C U42 VBT U43 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XU4D U43 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=16 mult=16
XSN4 D4 TRIM4 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM4=1
XSP4 D4 TB4 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM4=0
XIN4 TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP4 TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU3A D3 VBT U31 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8  $ 8 unit(s)
XU3B U31 VBT U32 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU3C U32 VBT U33 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XU3D U33 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=8 mult=8
XSN3 D3 TRIM3 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM3=1
XSP3 D3 TB3 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM3=0
XIN3 TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP3 TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU2A D2 VBT U21 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4  $ 4 unit(s)
XU2B U21 VBT U22 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XU2C U22 VBT U23 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XU2D U23 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=4 mult=4
XSN2 D2 TRIM2 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM2=1
XSP2 D2 TB2 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM2=0
XIN2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP2 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU1A D1 VBT U11 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2  $ 2 unit(s)
XU1B U11 VBT U12 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XU1C U12 VBT U13 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XU1D U13 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2 mult=2
XSN1 D1 TRIM1 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM1=1
XSP1 D1 TB1 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM1=0
XIN1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP1 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU0A D0 VBT U01 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1  $ 1 unit(s)
XU0B U01 VBT U02 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XU0C U02 VBT U03 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XU0D U03 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XSN0 D0 TRIM0 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ from TN when TRIM0=1
XSP0 D0 TB0 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ from TP when TRIM0=0
XIN0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP0 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* ---- half-step unit: from TP while CAL, else from VDD
XUHA DH VBT UH1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1  $ one unit = half a step
XUHB UH1 VBT UH2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XUHC UH2 VBT UH3 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XUHD UH3 VBT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=1 mult=1
XSPH  DH CAL TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XSDH  DH CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15       $ from VDD while CAL is low
.ends llatune_trimdac
