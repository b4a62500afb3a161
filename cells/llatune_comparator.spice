* llatune_comparator: clocked StrongARM comparator with PMOS inputs and a NAND SR latch.
* Ports: VDD VSS INP INN CLK Q.
* Q = 1 when INP > INN at the rising edge of CLK; Q holds until the next rising edge.
* CLK low: tail off, all four internal nodes reset to VSS (no path from VDD: no static current).
* CLK high: tail on, the pair discharges nothing but charges P/N and then X/Y; the side whose
*   input is lower (more PMOS current) rises first and the cross-coupled pair regenerates.
*   Once decided, X and Y sit at the rails and every branch is cut off: no static current
*   with CLK stopped high either.
* PMOS inputs because the inputs sit at 0.65 V (VREFH) and 0.3..1.3 V (OUT in trim): an NMOS
*   pair would have little headroom at INN = 0.65 V and ss (1.62 V, -40 C).
* In trim its offset is divided by the buffer's open-loop gain (>= 74 dB), so the pair is small
*   (pfet_01v8_lvt W*L = 2 um^2: sigma(VT) = 10.9 mV*um / sqrt(2) = 7.7 mV, about 1.5 uV at the
*   buffer input) and its kickback onto VREFH small.
* The pair is low-Vt: with pfet_01v8 the pair at ss (1.62 V, -40 C) has about 0.1 V of
*   overdrive at 0.65 V, P and N charged too slowly and no decision came in the 50 ns phase.
* Leakage with CLK stopped is all that flows: 1.8 nA at tt; at ff (85 C) the l=0.15 devices
*   leak about 50 nA/um, 0.35 uA in all.
.subckt llatune_comparator VDD VSS INP INN CLK Q
* clock inverter: CLKB low = evaluate (tail on), high = reset
XCIN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   $ drives the tail and four reset gates (~3 um of gate)
XCIP clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
* tail and input pair
XMT tail clkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25    $ tail switch: strong, l=0.25 for less short-channel leakage when CLK is low
XM1 p INP tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5     $ input pair: low Vt for ss headroom, W*L = 2 um^2, body to VDD
XM2 n INN tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5     $ (offset divided by A0 in trim; small gate = small kickback)
* regenerative pair: cross-coupled PMOS from P/N, cross-coupled NMOS to VSS
XM3 x y p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15             $ PMOS half of the latch; regular Vt leaks less, ss decision 1.7 ns
XM4 y x n VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XM5 x y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15           $ NMOS half: ~2x mobility, half the width
XM6 y x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
* reset switches: all internal nodes to VSS while CLK is low, so no memory from the last decision
XR1 p clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15       $ minimum: a 50 ns reset phase is ample
XR2 n clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XR3 x clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XR4 y clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
* output inverters: equal loads on X and Y, and active-low set/reset for the NAND latch
XIXN xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15        $ small: equal, light load on X and Y
XIXP xb x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XIYN yb y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XIYP yb y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
* NAND SR latch: Y high (INP > INN) -> YB low -> Q = 1; X high -> XB low -> Q = 0; both high holds
* Q = NAND(yb, qb)
XQP1 Q yb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15         $ minimum-size static CMOS NAND
XQP2 Q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XQN1 Q yb q_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XQN2 q_m qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
* qb = NAND(xb, Q)
XBP1 qb xb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XBP2 qb Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XBN1 qb xb qb_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XBN2 qb_m Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends llatune_comparator
