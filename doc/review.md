# Review table

The findings of the design review (*Design review of the plan of record*: R1 to R7 on the plan,
R8 to R13 in its section *Review of the first landing*), each with the bench, row or test that
covers it in this project and its latest figure. Figures are from the signoff runs of `.ci/run` on
a clean clone of commit e2e686b, ended 2026-12-25 13:55 UTC (`signoff run signoff/llatune.toml`
and `signoff run signoff/llatune_core.toml`, the core extracted from its drawing), worst over tt,
ss and ff unless a corner is named; figures marked "schematic" come from the design runs named in
the failures note.

| finding | covered by | latest figure |
|---|---|---|
| R1 trim trips at 0.65 V, not 0.80 V, and truncates | `trim` bench, row `open_loop_gain` (>= 74 dB, every corner, loop opened at AC); half-step unit on TP while CAL; row `offset` | open-loop gain 74.6 dB (ff) to 76.7 dB (ss); largest offset 0.240 mV (ff) over 20 seeds at each corner |
| R2 trim range and step follow absolute temperature | `trim` bench: rows `trim_range` (>= 6 mV), `trim_step` (<= 0.3 mV), `trim_dnl` (<= 1/4 step), 20 seeds at every corner; pair W.L = 2304 um2 a side | range 6.07 mV (ss); step 0.297 mV (ff); trim DNL 0.098 step (ss) |
| R3 divider starves M6 at high codes | `op` bench at codes 0, 512, 1023: row `m6_current` (>= 110 uA); `phase_margin` at code 1023; I7 of 52 units | M6 144.9 uA at ss, code 1023; phase margin 63.4 deg (ff) or more |
| R4 ladder DNL sensitivity | `model` bench: the model's ladder is its network with each switch's on-resistance, from the transistor ladder's block run at each seed; rows `dnl` (50 seeds at every corner) and `model_dc` (16 codes, both sides of 255/256, 511/512, 767/768); `ladder` bench, row `ladder_dnl` (transistor ladder, no mismatch) as the cross-check | dnl 0.331 LSB (ff); model_dc 0.030 LSB (ff); ladder_dnl 0.193 LSB (ff) |
| R5 IBIAS with two loads | one diode (XMPB in `llatune_buffer`); the trim DAC copies PB into a diode of its own units only; `trim` bench with an ideal 10 uA IBIAS | trim range as R2 |
| R6 Mz's replica without headroom | `op` bench (schematic buffer and trim DAC): row `headroom` (least VDS - VDSAT of the saturated devices and the replica source XMR, >= 50 mV) at codes 0, 512, 1023 | 87.1 mV (ss, code 1023, the tail) |
| R7 Miller capacitor's inner node floats in trim | `cal` bench: row `trim_x_excursion` (largest abs(V(X) - V(G11)) while NULLEN is low, <= 300 mV); offset averaged from 2 us after done | 273 mV (ss) |
| R8 the first stage is not the specification's | the buffer: pfet_01v8_lvt pair (l = 6) into an nfet_01v8_lvt mirror (`cells/llatune_buffer.spice`, `design/budgets.toml`, `make netlist`); rows `open_loop_gain`, `headroom`, `noise`; supply current | gain as R1; headroom as R6; noise 51.3 uVrms (ss); supply 440.5 uA (tt); spot noise at 100 kHz 53.7 nV/rtHz at ss against the stretch row's 50 (three attempts in the failures note) |
| R9 two gain figures 14 dB apart | `trim` bench measures the open loop with SENSE held at AC ground through 1 GH / 1 F and the divider copied as OUT's AC load; the closed-loop ratio counted the common-mode gain | tt, code 512: a0_mid_db 76.2 dB against the loop bench's t_dc_db + 6.02 = 76.6 dB (schematic runs of `trim` and `loop`, within 0.4 dB) |
| R10 X's clamp dragged down with X | clamp reference XR (MF sources, MD sinks); `cal` bench rows `trim_x_low`, `trim_x_high`, `trim_g11_low`, `trim_g11_high` (within -0.2 V and VDD + 0.2 V), 20 seeds at every corner | X at least 0.350 V (ff), G11 at least 0.262 V (ss); at least 1.21 V under VDD + 0.2 V |
| R11 trim rows judged without mismatch | rows `trim_range`, `trim_step`, `trim_dnl` with `samples = 20` at every corner; units of nfet_01v8 (four w = 1 l = 20 in series) | as R2 |
| R12 trimmed offset drifts with temperature | command bench `drift` (trim at -40 C, read at 85 C and the other way, same die), stretch row `drift` (<= 0.4 mV, 20 seeds at tt) | 0.499 mV (3 of 20 seeds over 0.4 mV): missed, published in the README's table and the datasheet |
| R13 comments the runs contradict | ARST's level (RTL header, buffer header), X's excursion, M6's current, the trim step and PB's pole in `cells/llatune_buffer.spice` and `cells/llatune_trimdac.spice` now quote the runs | PB's pole 2.8 MHz (AC from IBIAS to PB, tt, schematic); M6 145 to 419 uA (op bench) |

Second review of the plan (cases 1 and 2, `doc/design_review.rst`): case 1 by the cal bench's VDD
ramp and rst_n release at the rule's minimum, rows `release_wait` (20 us in all 60 seeded runs),
`trim_done` (256 in all 60) and `offset`; case 2 by the logic bench (clock stopped after done,
seven changes of D), row `logic` (0 failures), with the planted fault `ld_registered` (caught).
