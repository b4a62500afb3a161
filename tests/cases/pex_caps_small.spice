* a small extracted netlist for tests/test_pex.py (written by hand): three nets and the substrate
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 M=2
C0 OUT VSUBS 1.5f
C1 OUT IN 0.25f
C2 IN VSUBS 2p
C3 a_10_20# VSUBS 3e-15
C4 a_10_20# OUT 0
