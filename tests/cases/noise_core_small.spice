* a cut of an extracted llatune_core, for tests/test_noise_groups.py: one device or two of each group
.subckt llatune_core VDD VSS INP OUT SENSE FB IBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL NULLEN ARST VREFH
X0 TN INP a_1_1# VW sky130_fd_pr__pfet_01v8_lvt ad=2 pd=2 as=2 ps=2 w=16 l=6 M=24 mult=24
X1 TP a_2_2# a_1_1# VW sky130_fd_pr__pfet_01v8_lvt w=16 l=6 M=24 mult=24
X2 a_1_1# PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 M=24 mult=24
X3 TP TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=4 M=12 mult=12
X4 TN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=11 l=4 M=12 mult=12
X5 FB a_3_3# a_2_2# VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 SENSE a_4_4# VSS sky130_fd_pr__res_high_po_2p85 l=55
X7 a_4_4# FB VSS sky130_fd_pr__res_high_po_2p85 l=55
X8 a_3_3# CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 VW a_3_3# VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X10 VDD VW VSS sky130_fd_pr__res_high_po_0p35 l=220
X11 VSS VW VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 M=64 mult=64
X12 IBIAS PB VSS sky130_fd_pr__res_high_po_0p35 l=55
X13 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 M=4 mult=4
X14 a_5_5# a_6_6# VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 M=32 mult=32
X15 a_5_5# TRIM5 TN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X16 a_7_7# PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 M=4 mult=4
X17 a_7_7# a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 M=4 mult=4
X18 a_8_8# a_7_7# VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4
X19 a_6_6# a_8_8# VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 M=8 mult=8
X20 OUT TN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 M=48 mult=48
X21 X OUT sky130_fd_pr__cap_mim_m3_1 l=25 w=30
C0 PB VDD 0.5f
.ends
