* llatune_buffer: gain-of-two two-stage Miller buffer of the tuning DAC.
*
* Stage 1 is a pfet_01v8_lvt pair folded into nfet current sinks with
* nfet_01v8_lvt cascodes and a low-voltage pfet cascode mirror. The plan of
* record had the pair into a simple nfet_01v8_lvt mirror; with the 20 kOhm
* divider on OUT that gives about 71 dB of open-loop gain (device operating
* points, docs/failures.md), short of the 74 dB that the trim needs. The
* folding nodes are TP (mirror's diode side) and TN (output side), where the
* trim DAC steers its units; current into TP raises OUT.
* Stage 2 is the common-source nfet_01v8_lvt M6 with the pfet source I7, which
* carries M6 and the divider. Cc (cap_mim_m3_1) runs from OUT to X and the
* triode nfet_01v8_lvt Mz from X to M6's gate (G6). Mz's gate comes from a
* replica of M6 (M11, at M6's density at code 1023) under a copy of Mz (M10).
* CAL: FB->INN open, INP->INN closed. NULLEN low: Mz's gate to VSS and X
* clamped to the replica's copy of M6's gate voltage (G11). ARST high (in trim,
* across each change of trial bit): G6 held at G11, a few mV from the level at
* which OUT crosses VREFH, so that each trial integrates the first stage's
* imbalance from there (the plan had no such reset: docs/plan-changes.md).
* The buffer holds the only diode for IBIAS; PB is its filtered gate voltage,
* given to the trim DAC. All pfet sources here copy PB's unit: pfet_01v8_lvt
* w=8 l=2, 5 uA each (the diode is two units at 10 uA); pfet_01v8 would need
* about 1.2 V of VSG (gm/ID tables) and leave no headroom at 1.62 V.
*
* Wire loads marked "wire" are estimates until the core is drawn.

.subckt llatune_buffer VDD VSS INP OUT SENSE FB IBIAS PB TP TN CAL NULLEN ARST

* ---- bias: the only diode for IBIAS, and its filtered gate PB
XMPB  IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 mult=2 $ diode, 10 uA from the bias block; gm/ID ~8, VSG ~0.69 V; L=2 for mirror accuracy
XRPB  IBIAS PB VSS sky130_fd_pr__res_high_po w=0.69 l=20          $ ~10 kOhm: with CPB a 4 MHz pole against switching kicks
XCPB  PB VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30                 $ ~1.8 pF from PB to VDD

* ---- stage 1: tail and pair
XMT   S PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=10 mult=10      $ 50 uA tail (10 units); vdsat ~0.2 V, needs VSD >= 0.25 V at INP=0.65 V, 1.62 V
XM1   TN INP S VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=8 mult=8      $ INP side into TN: W.L=160 um2 (sigma VT 0.86 mV), gm/ID ~15 at 25 uA, gm1 ~0.37 mS
XM2   TP INN S VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=8 mult=8      $ INN side into TP; well on VDD: body effect lifts S most at INP=0.15 V (pair saturated at ff), least at 0.65 V (tail saturated at ss), R6
* folding sinks: 35 uA each = 25 uA of the pair + 10 uA of the fold
XMS1  TN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=7 mult=7         $ long L, gm/ID ~10 (vdsat ~0.16 V): low gm for noise, VDS ~0.3 V
XMS2  TP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=7 mult=7         $ matched to XMS1
* nfet cascodes, gate VBC sets the folding nodes near 0.25 V
XMC1  G6 VBC TN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 mult=2    $ 10 uA, weak inversion: small VGS so G6 can sit at M6's VGS
XMC2  PD VBC TP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 mult=2    $ matched to XMC1
* pfet low-voltage cascode mirror, 10 uA per side; PD is the diode side
XMP1  PA PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2          $ 10 uA; regular Vt: VSG ~0.75 V leaves XMP3 saturated under VSD1 = 0.33 V (lvt failed at ff, R6)
XMP2  PB2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2         $ matched to XMP1
XMP3  PD VBP PA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1 mult=1    $ cascode; VSD of XMP1 set to ~0.25 V by VBP
XMP4  G6 VBP PB2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1 mult=1   $ output cascode
CWG6  G6 VSS 50f                                                  $ wire: stage-1 output to M6, Mz and the cascodes

* ---- cascode and sink bias, 5 uA branches from PB
XMB1  VBN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=1 mult=1     $ 5 uA
XMB2  VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=1 mult=1        $ diode, 1/7 of a sink at 5/35 of its current
XMB3  VBC PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=1 mult=1     $ 5 uA
XMB4  VBC VBC NBC VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=1 mult=1  $ copy of a cascode at half its density
XRBC  NBC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=118         $ ~56 kOhm: 0.28 V under the cascode copy = the sinks' VDS
XRBP  VDD NBP VSS sky130_fd_pr__res_high_po w=0.69 l=130         $ ~66 kOhm: 0.33 V across XMP1/XMP2 (vdsat ~0.25 V at gm/ID 8, +50 mV, R6)
XMB5  VBP VBP NBP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=1 mult=1  $ copy of the pfet cascode at half its current
XMB6  VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 m=1 mult=1        $ 5 uA sink from VBN

* ---- stage 2
XM6   OUT G6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=12 mult=12   $ 135-185 uA, gm/ID ~14: gm6 ~2 mS puts p2 near 25 MHz with 13 pF
XM7   OUT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=52 mult=52    $ I7 = 260 uA (52 units): at ss (bias 6.7 uA) 175 uA, M6 keeps >=110 uA at code 1023 beside 58 uA of divider (R3)
* ---- Miller compensation and nulling
XCC   OUT X sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=4 mult=4             $ Cc ~6 pF: fu = 0.5 gm1/(2 pi Cc) ~5 MHz
XMZ   X ZG G6 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 m=2 mult=2     $ triode, Rz ~1.5/gm6 set by its W/L against XM10
CWX   X VSS 20f                                                   $ wire: X
* replica: M11 at M6's density at code 1023 (15 uA on 1/12 of M6), M10 a copy of Mz's gate drive
XMR   ZB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=3 mult=3      $ 15 uA = M6's 196 uA at code 1023 over 12 (tt); its VSD at 1.62 V is the replica's headroom (R6)
XM10  ZB ZB G11 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=1 mult=1      $ diode; Mz's gate = VGS11 + VGS10, wide for a low ZB (headroom)
XM11  G11 G11 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=1 mult=1   $ 1/12 of M6 at 15 uA: M6's density at code 1023
* NULLEN switches: Mz's gate follows ZB when NULLEN=1, else VSS; X clamped to G11 when NULLEN=0
XTZN  ZB NULLEN ZG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15       $ transmission gate to Mz's gate
XTZP  ZB NULLB ZG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15         $ ZB ~1.1 V: the pfet half passes it
XMZO  ZG NULLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15        $ Mz off while NULLEN=0
XRG6  G6 ARST G11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5          $ G6 reset (ARST): ~2.5 kOhm against ~1 pF; l=0.5 for low leakage into G6 when off
XMXC  X NULLB G11 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15     $ clamp of X (R7), with XMXP a transmission gate: OUT slews ~8 V/us in trim,
XMXP  X NULLEN G11 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15        $ Cc*dOUT/dt ~50 uA; the nfet alone (body effect, ss) let X run 0.52 V above G11

* ---- feedback divider and input switches
XR1   SENSE FB VSS sky130_fd_pr__res_high_po w=2.85 l=88          $ 10 kOhm; R1||R2 = 5 kOhm, 20 nV/rtHz at OUT
XR2   FB VSS VSS sky130_fd_pr__res_high_po w=2.85 l=88            $ 10 kOhm, equal unit
XCFF  SENSE FB sky130_fd_pr__cap_mim_m3_1 w=22 l=22              $ ~1 pF: cancels the pole of 5 kOhm with INN's ~1 pF
XSFB  FB CALB INN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15         $ FB->INN, open in CAL; Ron ~300 ohm (2 nV/rtHz)
XSIN  INP CAL INN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15         $ INP->INN, closed in CAL
CWINN INN VSS 30f                                                 $ wire: INN

* ---- local inverters (digital levels VDD/VSS)
XI1N  CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI1P  CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XI2N  NULLB NULLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XI2P  NULLB NULLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends llatune_buffer
