* llatune_ladder: 10-bit R-2R ladder between VREFL (0.15 V) and VREFH (0.65 V).
* Ports: VDD VSS VREFH VREFL LD9 .. LD0 VLAD.  VLAD = VREFL + (VREFH-VREFL)*code/1024.
*
* Unit resistor: res_high_po w=5.73 l=176 (about 10.04 kOhm at tt). W*L = 1008 um^2 >= 870 um^2,
*   so the unit's sigma is 2.06 %/sqrt(1008) = 0.065 % (DNL budget, design review R4).
*   Every unit is its own instance so that each draws its own mismatch. Bodies to VSS.
* Top four stages (bits 9..6 and the series R below each): four units' area, so sigma/2:
*   series R = 2 parallel strings of 2 units; 2R leg = 2 parallel strings of 4 units.
* Lower stages (bits 5..0): series R = 1 unit, 2R leg = 2 units in series.
* Termination: 2R (2 units) to VREFL through an always-on copy of the VREFL switch, so it
*   carries the same on-resistance as a leg switched to VREFL.
* Switches (one pair per leg, all legs equal, measured at 25 uA, 0.25 mV across):
*   to VREFH: nfet_01v8_lvt w=10 l=0.15 m=20. Its gate overdrive is smallest (VDD-0.65 V
*     with body effect, 1.62 V and -40 C at ss), so the low-Vt device: Ron 6.84 Ohm tt,
*     11.12 ss, 5.75 ff. Drift ss-tt 4.3 Ohm = 0.021 % of 2R (budget 0.03 %). 10 um fingers:
*     5 um fingers drift more (narrow-width Vt), 16 Ohm at ss for the same tt value.
*   to VREFL: nfet_01v8 w=10 l=0.15 m=12; 1.47 V of gate drive even at ss, so the regular
*     device is ample and stable: Ron 6.92 tt, 7.22 ss, 7.39 ff. Equal to the VREFH switch
*     within 1.1 % at tt.
*   Each leg is shortened by the typical Ron, 6.88 Ohm: res_high_po w=5.73 adds 56.6 Ohm per
*     um of l at tt, so a lower leg's second unit has l = 176-0.12 = 175.88; an upper leg's
*     strings each carry twice the leg's Ron, so each string's last unit has l = 175.76.
* Drivers: per bit two minimum-ish inverters; LD -> LDB drives the VREFL switch gate, LDB -> LDP
*   drives the VREFH switch gate, so the data pin sees one small gate. No static current.
*
.subckt llatune_ladder VDD VSS VREFH VREFL LD9 LD8 LD7 LD6 LD5 LD4 LD3 LD2 LD1 LD0 VLAD

* termination: 2R from n0 to VREFL through an always-on VREFL-type switch
XRT_1 n0 t_a VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRT_2 t_a t_b VSS sky130_fd_pr__res_high_po w=5.73 l=175.88   $ shortened by the dummy switch's 6.9 Ohm
XMT t_b VDD VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ always on: matches a leg's VREFL switch
*--- bit 0
XRL01 n0 l01 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 units
XRL02 l01 b0 VSS sky130_fd_pr__res_high_po w=5.73 l=175.88   $ shortened by Ron
XMH0 b0 ldp0 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML0 b0 ldb0 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH0 at tt
XIN0 ldb0 LD0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP0 ldb0 LD0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN0 ldp0 ldb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP0 ldp0 ldb0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 1
XRS1 n0 n1 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 1 unit
XRL11 n1 l11 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 units
XRL12 l11 b1 VSS sky130_fd_pr__res_high_po w=5.73 l=175.88   $ shortened by Ron
XMH1 b1 ldp1 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML1 b1 ldb1 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH1 at tt
XIN1 ldb1 LD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP1 ldb1 LD1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN1 ldp1 ldb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP1 ldp1 ldb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 2
XRS2 n1 n2 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 1 unit
XRL21 n2 l21 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 units
XRL22 l21 b2 VSS sky130_fd_pr__res_high_po w=5.73 l=175.88   $ shortened by Ron
XMH2 b2 ldp2 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML2 b2 ldb2 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH2 at tt
XIN2 ldb2 LD2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP2 ldb2 LD2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN2 ldp2 ldb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP2 ldp2 ldb2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 3
XRS3 n2 n3 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 1 unit
XRL31 n3 l31 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 units
XRL32 l31 b3 VSS sky130_fd_pr__res_high_po w=5.73 l=175.88   $ shortened by Ron
XMH3 b3 ldp3 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML3 b3 ldb3 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH3 at tt
XIN3 ldb3 LD3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP3 ldb3 LD3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN3 ldp3 ldb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP3 ldp3 ldb3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 4
XRS4 n3 n4 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 1 unit
XRL41 n4 l41 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 units
XRL42 l41 b4 VSS sky130_fd_pr__res_high_po w=5.73 l=175.88   $ shortened by Ron
XMH4 b4 ldp4 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML4 b4 ldb4 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH4 at tt
XIN4 ldb4 LD4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP4 ldb4 LD4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN4 ldp4 ldb4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP4 ldp4 ldb4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 5
XRS5 n4 n5 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 1 unit
XRL51 n5 l51 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 units
XRL52 l51 b5 VSS sky130_fd_pr__res_high_po w=5.73 l=175.88   $ shortened by Ron
XMH5 b5 ldp5 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML5 b5 ldb5 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH5 at tt
XIN5 ldb5 LD5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP5 ldb5 LD5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN5 ldp5 ldb5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP5 ldp5 ldb5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 6
XRS6a1 n5 s6a VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 2 strings x 2 units = 1 unit at 4x area
XRS6a2 s6a n6 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRS6b1 n5 s6b VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRS6b2 s6b n6 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL6a1 n6 l6a1 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 strings x 4 units, 4x area
XRL6a2 l6a1 l6a2 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL6a3 l6a2 l6a3 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL6a4 l6a3 b6 VSS sky130_fd_pr__res_high_po w=5.73 l=175.76   $ string carries 2x Ron
XRL6b1 n6 l6b1 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL6b2 l6b1 l6b2 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL6b3 l6b2 l6b3 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL6b4 l6b3 b6 VSS sky130_fd_pr__res_high_po w=5.73 l=175.76   $ string carries 2x Ron
XMH6 b6 ldp6 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML6 b6 ldb6 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH6 at tt
XIN6 ldb6 LD6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP6 ldb6 LD6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN6 ldp6 ldb6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP6 ldp6 ldb6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 7
XRS7a1 n6 s7a VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 2 strings x 2 units = 1 unit at 4x area
XRS7a2 s7a n7 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRS7b1 n6 s7b VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRS7b2 s7b n7 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL7a1 n7 l7a1 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 strings x 4 units, 4x area
XRL7a2 l7a1 l7a2 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL7a3 l7a2 l7a3 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL7a4 l7a3 b7 VSS sky130_fd_pr__res_high_po w=5.73 l=175.76   $ string carries 2x Ron
XRL7b1 n7 l7b1 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL7b2 l7b1 l7b2 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL7b3 l7b2 l7b3 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL7b4 l7b3 b7 VSS sky130_fd_pr__res_high_po w=5.73 l=175.76   $ string carries 2x Ron
XMH7 b7 ldp7 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML7 b7 ldb7 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH7 at tt
XIN7 ldb7 LD7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP7 ldb7 LD7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN7 ldp7 ldb7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP7 ldp7 ldb7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 8
XRS8a1 n7 s8a VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 2 strings x 2 units = 1 unit at 4x area
XRS8a2 s8a n8 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRS8b1 n7 s8b VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRS8b2 s8b n8 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL8a1 n8 l8a1 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 strings x 4 units, 4x area
XRL8a2 l8a1 l8a2 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL8a3 l8a2 l8a3 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL8a4 l8a3 b8 VSS sky130_fd_pr__res_high_po w=5.73 l=175.76   $ string carries 2x Ron
XRL8b1 n8 l8b1 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL8b2 l8b1 l8b2 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL8b3 l8b2 l8b3 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL8b4 l8b3 b8 VSS sky130_fd_pr__res_high_po w=5.73 l=175.76   $ string carries 2x Ron
XMH8 b8 ldp8 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML8 b8 ldb8 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH8 at tt
XIN8 ldb8 LD8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP8 ldb8 LD8 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN8 ldp8 ldb8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP8 ldp8 ldb8 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
*--- bit 9
XRS9a1 n8 s9a VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ series R: 2 strings x 2 units = 1 unit at 4x area
XRS9a2 s9a VLAD VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRS9b1 n8 s9b VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRS9b2 s9b VLAD VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL9a1 VLAD l9a1 VSS sky130_fd_pr__res_high_po w=5.73 l=176   $ 2R leg: 2 strings x 4 units, 4x area
XRL9a2 l9a1 l9a2 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL9a3 l9a2 l9a3 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL9a4 l9a3 b9 VSS sky130_fd_pr__res_high_po w=5.73 l=175.76   $ string carries 2x Ron
XRL9b1 VLAD l9b1 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL9b2 l9b1 l9b2 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL9b3 l9b2 l9b3 VSS sky130_fd_pr__res_high_po w=5.73 l=176
XRL9b4 l9b3 b9 VSS sky130_fd_pr__res_high_po w=5.73 l=175.76   $ string carries 2x Ron
XMH9 b9 ldp9 VREFH VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 mult=20   $ low Vt: least overdrive at VREFH
XML9 b9 ldb9 VREFL VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=12 mult=12   $ Ron equal to XMH9 at tt
XIN9 ldb9 LD9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LD -> LDB: drives 18 um^2 of gate
XIP9 ldb9 LD9 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XJN9 ldp9 ldb9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ LDB -> LDP: drives 30 um^2 of gate
XJP9 ldp9 ldb9 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends llatune_ladder
