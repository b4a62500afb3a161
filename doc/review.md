# Review table

The findings of the design review of the plan (R1 to R7, *Design review of the plan of record*),
each with the bench, row or test that covers it in this project and its latest figure. Figures are
from the signoff run that ended 2026-12-25 06:04 UTC (`signoff run signoff/llatune.toml`, schematic),
worst over tt, ss and ff unless a corner is named.

| finding | covered by | latest figure |
|---|---|---|
| R1 trim trips at 0.65 V, not 0.80 V, and truncates | `trim` bench, row `open_loop_gain` (>= 74 dB, every corner); half-step unit on TN while CAL (`llatune_trimdac`, logic bench models both signs); row `offset` | open-loop gain 83.3 dB (ss) to 111.4 dB (tt); offset within -0.116 / +0.122 mV over 20 seeds at each corner |
| R2 trim range and step follow absolute temperature | `trim` bench: rows `trim_range` (>= 6 mV), `trim_step` (<= 0.3 mV), `trim_dnl` (<= 1/4 step) at every corner; pair W.L = 160 um2 per side | range +-6.26 mV (ss); step 0.291 mV (ff); trim DNL 0.0034 step; final trim codes 22 to 38 over the ss seeds (cal bench) |
| R3 divider starves M6 at high codes | `loop` bench at codes 0, 512, 1023: rows `m6_current` (>= 110 uA) and `phase_margin`; I7 of 52 units | M6 123.6 uA at ss, code 1023; phase margin 78.8 deg (ff, code 1023) or more |
| R4 ladder DNL sensitivity | `ladder` bench, row `ladder_dnl` (transistor ladder, no mismatch); the `dnl` row of the specification waits for the model (pending) | 0.193 LSB (ff); units W.L = 1008 um2, top four stages at four units' area |
| R5 IBIAS with two loads | one diode (XMPB in `llatune_buffer`), PB to the trim DAC; `trim` bench with an ideal 10 uA IBIAS | trim range as R2 |
| R6 Mz's replica without headroom | `loop` bench: row `headroom` (least VDS - VDSAT of the buffer's saturated devices and the replica source XMR, >= 50 mV) at codes 0, 512, 1023; M6, Mz, replica on nfet_01v8_lvt | 70.0 mV (ss, code 1023); XMR's own margin 163 mV at ss |
| R7 Miller capacitor's inner node floats in trim | `cal` bench: row `trim_x_excursion` (largest abs(V(X) - V(G11)) while NULLEN is low, <= 300 mV); `out_jump_mv` printed; offset averaged from 2 us after done | X 72 mV (ss); OUT's move after NULLEN rises 83 mV at most (ss, open loop, before CAL falls) |

Second review of the plan (cases 1 and 2, `doc/design_review.rst`): case 1 by the cal bench's VDD
ramp and rst_n release at the rule's minimum, rows `release_wait` (20 us in all 60 seeded runs),
`trim_done` (256 in all 60) and `offset`; case 2 by the logic bench (clock stopped after done,
seven changes of D), row `logic` (0 failures), with the planted fault `ld_registered` (caught).
