* llatune_trimdac: 6-bit binary current trim DAC of the buffer's first stage.
*
* 63 unit pfet_01v8_lvt current cells from PB (about 50 nA each: W/L about
* 1/110 of PB's 5 uA unit, w=8 l=2), in binary groups; each group is steered by its bit to TP
* (bit = 1, raises OUT in open loop) or to TN. Moving one unit from TN to TP
* moves the input-referred offset by one step, 0.22 mV at tt (trim bench); the
* step follows absolute temperature (design review R2): 0.20 mV at ss (-40 C) and
* 0.29 mV at ff (85 C), so the unit is the largest that keeps the ff step under
* 0.3 mV, and the range at ss is then +-6.26 mV. One more unit goes to TN only while CAL is high:
* it lowers the open-loop OUT by half a step, so that the SAR, which keeps a
* trial bit while OUT is below VREFH, ends on the nearest code instead of the
* one below it; with CAL low it is dumped to VSS so that it stays saturated.
* Long units (l=15) keep their gm, and so their noise, low: the 63 units carry
* about 3 uA at gm/ID ~5.
* A group of 2^b units is one instance with m=2^b: its mismatch is one draw of
* the whole group's area, as the sum of independent units would be.

.subckt llatune_trimdac VDD VSS PB TP TN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL
XU5  D5 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=15 m=32 mult=32   $ 32 unit(s) of ~50 nA
XSP5 D5 TRIM5 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ to TP when TRIM5=1; TP sits near 0.25 V
XSN5 D5 TB5 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ to TN when TRIM5=0
XIN5 TB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP5 TB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU4  D4 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=15 m=16 mult=16   $ 16 unit(s) of ~50 nA
XSP4 D4 TRIM4 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ to TP when TRIM4=1; TP sits near 0.25 V
XSN4 D4 TB4 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ to TN when TRIM4=0
XIN4 TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP4 TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU3  D3 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=15 m=8 mult=8   $ 8 unit(s) of ~50 nA
XSP3 D3 TRIM3 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ to TP when TRIM3=1; TP sits near 0.25 V
XSN3 D3 TB3 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ to TN when TRIM3=0
XIN3 TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP3 TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU2  D2 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=15 m=4 mult=4   $ 4 unit(s) of ~50 nA
XSP2 D2 TRIM2 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ to TP when TRIM2=1; TP sits near 0.25 V
XSN2 D2 TB2 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ to TN when TRIM2=0
XIN2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP2 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU1  D1 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=15 m=2 mult=2   $ 2 unit(s) of ~50 nA
XSP1 D1 TRIM1 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ to TP when TRIM1=1; TP sits near 0.25 V
XSN1 D1 TB1 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ to TN when TRIM1=0
XIN1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP1 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU0  D0 PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=15 m=1 mult=1   $ 1 unit(s) of ~50 nA
XSP0 D0 TRIM0 TP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15     $ to TP when TRIM0=1; TP sits near 0.25 V
XSN0 D0 TB0 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ to TN when TRIM0=0
XIN0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIP0 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* half-step unit: TN while CAL, else VSS
XUH  DH PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.55 l=15 m=1 mult=1     $ one unit = half a step
XSPH DH CAL TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XSDH DH CALB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XICN CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XICP CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
CWTP TP VSS 30f   $ wire: TP across the trim DAC
CWTN TN VSS 30f   $ wire: TN across the trim DAC
.ends llatune_trimdac
