# llatune

llatune is a 10-bit low-noise tuning DAC for the coarse varactor bank of a SKY130 VCO. An R-2R
ladder of res_high_po between 0.15 V and 0.65 V feeds a gain-of-two two-stage Miller buffer that
drives 0.3 V to 1.3 V into 10 pF and the varactor bank; at start-up a SystemVerilog SAR trims the
buffer's input offset through a 6-bit current DAC, reading the open-loop output with a StrongARM
against VREFH. A beta-multiplier biases it all. Supply 1.62 V to 1.98 V, -40 C to 85 C. Output
noise is the main figure.

```
 VREFH 0.65 V ─5Ω─┬──────────────────────────────────────────────┐
 VREFL 0.15 V ─5Ω─┤                                              │ (comparator reference)
                  ▼                                              ▼
 LD[9:0] ─▶ [ llatune_ladder: R-2R,   ] ─VLAD─▶ INP ┌──────────────────┐      ┌──────────────┐
            [ NMOS switch per ref     ]             │ llatune_core     │─OUT─▶│ 10 pF + 32    │
                                                    │  pair + mirror   │      │ varactors     │
 IBIAS 10 µA ◀─[ llatune_bias: beta   ]─────────────│  + Miller, Cc+Mz │◀SENSE┤ (join at load)│
               [ multiplier + start-up ]            │  divider, FB     │      └──────────────┘
                          TRIM[5:0] CAL NULLEN ARST ▶│  trim DAC        │──FB (probe)
                                                    └──────────────────┘
                      OUT, VREFH ─▶ [ llatune_comparator: StrongARM ] ─CMPOUT─▶┐  ◀─CMPCLK
 D[9:0] CLK RST_N ─▶ [ llatune_cal: SAR ] ◀───────────────────────────────────┘
                      ─▶ LD[9:0] TRIM[5:0] CAL NULLEN ARST CMPCLK DONE
```

## Results

<!-- results: begin -->
Figures of the signoff runs of .ci/run on a clean clone of commit 14a6681, ended 2026-12-26 19:04 UTC (`signoff run signoff/llatune.toml` and `signoff run signoff/llatune_core.toml`); at each corner the worst value and, in brackets, how many were judged; the netlist column as signoff wrote it. Each corner's column names its supply and temperature (and res_high_po and MIM where they are not typical) as the locked limits file sets them; a row run at another condition names it beside the row.

| row | limit | tt: 1.8 V, 27 C | ss: 1.62 V, -40 C, res and cap high | ff: 1.98 V, 85 C, res and cap low | status | netlist |
|---|---|---|---|---|---|---|
| phase_margin | >= 55 deg | 62.35 (3) | 65.48 (3) | 57.66 (3) | met | schematic |
| offset | -0.4 to 0.4 mV | 0.1426 (20) | 0.1296 (20) | 0.1638 (20) | met | schematic |
| noise (at 85 C) | <= 80 uVrms | 52.73 (1) | 53.64 (1) | 51.14 (1) | met | schematic |
| settling | <= 1500 ns | 990.8 (3) | 1290 (3) | 749 (3) | met | schematic |
| dnl | <= 1 LSB | 0.3175 (50) | 0.3259 (50) | 0.3314 (50) | met | schematic |
| supply_current | <= 500 uA | 455.8 (5) | — | — | met | schematic |
| model_dc | <= 0.5 LSB | 0.0072 (1) | 0.005 (1) | 0.0062 (1) | met | schematic |
| inl | <= 1 LSB | 0.4995 (50) | 0.4314 (50) | 0.5798 (50) | met (stretch) | schematic |
| noise_100k (at 85 C) | <= 50 nV/rtHz | 57 (1) | 60.31 (1) | 53.35 (1) | missed (stretch) | schematic |
| open_loop_gain (at -40 and 85 C; at 1.62 and 1.98 V) | >= 74 dB | 75.31 (4) | 75.14 (4) | 75.27 (4) | met | schematic |
| cm_error (at -40 and 85 C; at 1.62 and 1.98 V) | <= 0.25 mV | 0.06675 (4) | 0.06738 (4) | 0.06794 (4) | met | schematic |
| trim_range | >= 6 mV | 8.174 (20) | 8.155 (20) | 8.35 (20) | met | schematic |
| trim_range_tt | >= 8 mV | 8.174 (20) | — | — | met | schematic |
| trim_step | <= 0.3 mV | 0.2745 (20) | 0.278 (20) | 0.2778 (20) | met | schematic |
| trim_dnl | <= 0.25 step | 0.05332 (20) | 0.06768 (20) | 0.04571 (20) | met | schematic |
| ladder_dnl | <= 0.7 LSB | 0.1698 (1) | 0.1536 (1) | 0.1926 (1) | met | schematic |
| comparator_decisions | >= 1 | 1 (1) | 1 (1) | 1 (1) | met | schematic |
| bias_current (at -40 and 85 C; at 1.62 and 1.98 V) | 6 to 15 uA | 7.641 (4) | 6.646 (4) | 13.48 (4) | met | schematic |
| bias_start_1us | <= 10 us | 4.424 (1) | 6.376 (1) | 3.437 (1) | met | schematic |
| bias_start_100us | <= 10 us | 0 (1) | 0 (1) | 0 (1) | met | schematic |
| startup_branch | <= 100 nA | 44.53 (1) | 25.8 (1) | 68.56 (1) | met | schematic |
| logic (no analog corner) | <= 0 | 0 (1) | — | — | met | configured |
| headroom (at -40 and 85 C; at 1.62 and 1.98 V) | >= 50 mV | 143 (12) | 96.08 (12) | 145.8 (12) | met | schematic |
| m6_current (at -40 and 85 C; at 1.62 and 1.98 V) | >= 110 uA | 163.8 (12) | 140 (12) | 197 (12) | met | schematic |
| trial_decisions (at -40 and 85 C; at 1.62 and 1.98 V) | >= 8 | 8 (4) | 8 (4) | 8 (4) | met | schematic |
| trim_done | <= 256 | 256 (20) | 256 (20) | 256 (20) | met | schematic |
| release_wait | <= 20 us | 20 (20) | 20 (20) | 20 (20) | met | schematic |
| trim_x_excursion | <= 300 mV | 214.8 (20) | 258.2 (20) | 175 (20) | met | schematic |
| trim_x_low | >= -0.2 V | 0.3328 (20) | 0.4156 (20) | 0.2585 (20) | met | schematic |
| trim_x_high | >= 0 V | 1.426 (20) | 1.163 (20) | 1.653 (20) | met | schematic |
| trim_g11_low | >= -0.2 V | 0.2476 (20) | 0.25 (20) | 0.2536 (20) | met | schematic |
| trim_g11_high | >= 0 V | 1.419 (20) | 1.224 (20) | 1.617 (20) | met | schematic |
| well_at_done | <= 10 mV | 0.1667 (20) | 0.3679 (20) | 0.0852 (20) | met | schematic |
| psrr | <= -40 dB | -38.93 (3) | -36.16 (3) | -40.6 (3) | missed | schematic |
| psrr_peak | <= -30 dB | -28.28 (3) | -25.31 (3) | -29.72 (3) | missed | schematic |
| logic_reset (no analog corner) | <= 0 | 0 (1) | — | — | met | configured |
| model_cal | <= 0 | 0 (1) | 0 (1) | 0 (1) | met | schematic |
| flow_drc (no analog corner) | <= 0 | 0 (1) | — | — | met | configured |
| flow_setup_10mhz (no analog corner) | >= 0 ns | 58.46 (1) | — | — | met | configured |
| flow_hold_10mhz (no analog corner) | >= 0 ns | 0.1566 (1) | — | — | met | configured |
| flow_setup_50mhz (no analog corner) | >= 0 ns | 10.46 (1) | — | — | met | configured |
| flow_hold_50mhz (no analog corner) | >= 0 ns | 0.1566 (1) | — | — | met | configured |
| drift (trimmed at -40 C, read at 85 C, and the other way) | <= 0.4 mV | 0.1593 (20) | — | — | met (stretch) | schematic |
| inl_low_supply (at 1.62 V) | <= 1 LSB | — | — | 0.5932 (20) | met (stretch) | schematic |
| core_phase_margin (vin = 0.15 and 0.4 and 0.65) | >= 55 deg | 68.8 (3) | 67.78 (3) | 66.25 (3) | met | layout |
| pair_centroid (no analog corner) | <= 0.05 um | 0 (1) | — | — | met | layout |
| mirror_centroid (no analog corner) | <= 0.05 um | 0 (1) | — | — | met | layout |
| m6_m11_centroid (no analog corner) | <= 0.05 um | 0 (1) | — | — | met | layout |
| trim_group_centroid (no analog corner) | <= 0.05 um | 0 (1) | — | — | met | layout |
| trim_b0_centroid (no analog corner) | <= 0.955 um | 0.95 (1) | — | — | met | layout |
| divider_centroid (no analog corner) | <= 0.05 um | 0 (1) | — | — | met | layout |
<!-- results: end -->

The table is written by `doc/results.py` from the runs' `build/signoff/llatune/spec/values.csv` and
`build/signoff/llatune_core/spec/values.csv`. Rows named in the specification come first; the
project's own rows follow (open-loop gain, trim range, step and linearity, ladder DNL, comparator,
bias start-up, logic and its reset test, headroom, M6's current, trim timing, the levels of X and
G11 in trim, the model's calibration record, the flow's DRC and slacks, the drift after trim),
then the drawn core's locked row. `signoff/pending` names the four blocks whose drawings (and
locked limits) come with the drawing issue, and the two supply-rejection rows that are missed
(`psrr`, `psrr_peak`), with their figures. The stretch row missed (noise_100k)
gates nothing; its cause is in the datasheet's departures and in `doc/failures.md`. The trim
bench runs the core with the bias block making IBIAS (design review R33); the trim unit's current
follows the pair's gm1 (VREFH over RT, a resistor of RS's kind, with 19 % from a copy of PB:
`doc/plan-changes.md` section 20), so the mean step reads 0.2653, 0.2674 and 0.2696 mV at tt, ss
and ff (the trim weight issue's runs), and the project row `trim_range_tt` holds the
specification's +-8 mV at tt (8.174 mV at the least, in the table above). The step holds its 0.3
mV with 7.3 % to spare on the project's seeds (0.2780 mV at ss), not the 10 % that the trim
weight issue asked for: the two rows sit one unit current apart (`doc/failures.md`, three
tries). On seeds 1 to 40 (`signoff sim signoff/llatune.toml trim --corner C --samples 40`,
2026-12-26, before this issue's change to the first stage's well and PB) the trim rows hold at every
corner: tt range 8.135 mV at the least, the step 0.2829 mV at the most (ss, seed 22: 5.7 % to
spare). The drift bench trims with the
SAR's own decisions (R34). `make crossings` also gives the supply current at the supply row's
five codes at every corner and crossing (R35: 389.2 to 455.8 uA at tt, 256.0 to 318.6 at ss,
550.5 to 623.9 at ff; `make crossings` on 14a6681). Each trim
trial now starts at the comparator's trip (a reset in two phases, `doc/plan-changes.md` section
19): the row `trial_decisions` (eight trials at +-1/4 and +-1/2 step after a kept and after a
dropped bit, at both supply ends and both temperature ends of every corner) holds 8 of 8, and its
planted fault `reset_inputs_crossed` is caught by it. The offset row holds with the 20 % margin of the
plan's fourth revision (within +-0.32 mV) on the project's seeds, and on three further draws of 20 at
every corner (`make offset-draws` on 4fe5de7, `doc/offset_draws.md`: 180 samples within +-0.4
mV, worst +0.186 mV; each corner's mean +0.11 to +0.12 of a step, all positive, within the
plan's quarter step). `make crossings` runs each block's shortest bench, the trial bench among
them, at six crossed corners (`doc/crossings.md`, commit 14a6681: 254 of 273 figures met; the 19
not met are all `psrr` and `psrr_peak`, down to -34.6 dB and -24.5 dB, the rows open in
`signoff/pending`). With
mismatch the trim step nearly reaches its limit at the lowest supply: 0.2997 mV at ff, 85 C,
1.62 V over seeds 1 to 40 (`doc/failures.md`).

Supply rejection and noise (the supply rejection and noise issue; `doc/plan-changes.md` section
21). The input pair sits in an n-well of its own, VW: 200 kOhm from VDD and about 50 pF of MOS
capacitor to VSS, tied to VDD by a switch while CAL is high, so it is at VDD's level from before
the trim (row `well_at_done`). PB, the gate of every pfet source, is filtered towards VDD (50 kOhm
and 27 pF, bridged while CAL is high), since the bias block's current moves about 20 %/V with
VDD. The bench `psrr` drives VDD with AC through the whole chain (bias block making IBIAS, loop
closed, 10 pF and the varactor bank) at codes 0, 512 and 1023, and prints the gain at 10 kHz, 100
kHz and 1 MHz, the worst from 10 kHz to 1 MHz, the peak to 10 MHz, and the same with the well and
then PB held at AC (each path's share). On the drawn core VDD reaches OUT at -56.5 dB at 100 kHz
and -40.7 dB at 1 MHz at tt, code 512 (design review R41 measured -38.6 and -15.9 dB, peak -8.1
dB, before). The row `psrr` (-40 dB) is met at tt and ss, code 0, at tt, code 512, and at ff;
`psrr_peak` (-30 dB) at tt, code 0 and at ff, codes 0 and 512; the rest miss, worst -36.2 dB and
-25.3 dB at ss, code 1023, where I7 has 0.32 V across it: its output
conductance and gate-drain capacitance into OUT are what is left, and a cascode has no room there
(`signoff/pending`, `doc/failures.md`). The phase margin lost 0.9 deg to the well (57.66 deg at
ff, code 1023). The noise bench prints each block's share of the output noise over the band and
at 100 kHz (`share_<block>_pct`, `share100k_<block>_pct`); at ss, 85 C, 100 kHz: divider 32.6 %,
mirror 30.7 %, ladder 25.2 %, pair and tail 11.0 %, trim DAC 0.4 %, the well's and PB's filters
under 0.1 %. The ladder and the divider, held by design review R38 and R39, leave 43 nV/rtHz at
tt by themselves; three attempts through the first stage's current and the mirror's inversion
read at best 52.9 nV/rtHz at tt (from 57.0) and were not adopted, so `noise_100k` stays missed
(`doc/failures.md`). These figures are the CI run's of the table above (commit 14a6681); the
noise attempts are design runs named in `doc/failures.md`.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from the same runs by
`doc/datasheet.py` (`make datasheet`, after `make`): pins, rules of use, modes, every row at every
corner with its margin, the drift, the area, the departures from the specification, and its plots
in `doc/plots/`.

Every bench that runs the core (trim, cm, loop, noise, step, cal, trial, drift, model, model_cal)
simulates its extracted netlist: `build/layout/llatune_core_pex.spice`, written by
`layout/pex.py` (Magic's extraction of the flattened GDS: the devices and every capacitance to the
substrate and between nets, no wire resistance; parallel fingers merged into one instance with M
and mult; signoff matches it against the schematic). The op bench, which reads device operating points by name, builds the
core from the schematic buffer and trim DAC. The netlist column is signoff's own word: in this
configuration (kind `models`) it writes `configured` when every block of a bench has its netlist
from the configuration and `schematic` when any block is simulated from its SPICE file; the
ladder, the comparator and the bias are not drawn, so the whole-chain rows read `schematic`
although the core in them is the extracted one (each run's `cells.spice` under
`build/signoff/llatune/spec/` holds the netlist that was simulated).

## The model

`model/llatune.va` is the Verilog-A model of the whole analog top, continuous-time, its pins as
`cells/llatune.spice`'s: the ladder as its network (each series resistor, each 2R leg, each
switch's on-resistance, the termination; the 5 ohm references are the bench's), the buffer as the
divider's gain with a finite open-loop gain, the offset against trim code (six weights and the
half-step unit), the offset's change with the input level, two poles (Mz biased, Mz off), the
output resistance and the input noise (white and 1/f), and the comparator. Its parameters come
from block runs on transistors (`model/fit.py`): the ladder at codes 341 and 682 (every element's
value from its voltage and current), the core's trim sweep, closed-loop INP sweep, open-loop AC,
output impedance and noise. `make model CORNER=tt` runs them through `signoff sim` into
`build/model/tt/params` and builds `build/model/llatune.osdi` with OpenVAF.

The bench `model` (`benches/model.py`) does the same at every corner and mismatch sample and
runs the model over all 1024 codes (rows dnl and inl, measured LSB); at each corner's nominal run
it also runs the whole transistor chain with the extracted core at 16 codes (both sides of
255/256, 511/512 and 767/768 among them) and prints the largest difference (row model_dc). The
bench `model_cal` (`benches/model_cal.py`) runs the SAR in d_cosim around the model over native
offsets across the whole trim range in quarter steps (257 trims at each corner); its row counts
the trims that end beyond half a step plus the transistors' residual. A planted slip in the
ladder, one unit of the MSB's leg 6 % short (`tests/faults/msb_leg_unit_short.patch`), is caught
by the dnl row.

## The logic through the flow

`flow/run.sh` runs the kit's stock OpenROAD flow (sky130hd, slow and fast corners) on
`rtl/llatune_cal.sv` into `build/flow/`, then times the routed block one corner at a time with
OpenSTA and the routed parasitics, with 5 % derates: setup at ss -40 C 1.60 V and hold at ff
-40 C 1.95 V, at 100 ns (the 10 MHz start-up clock) and at 20 ns (50 MHz: timing alone;
the trim is shown at 10 MHz only, and the datasheet allows no other clock, design review R19). It prints the routed DRC
violations (the router's and KLayout's) and the four slacks; `make flow` runs it alone.

## The drawn core

![llatune_core](doc/llatune_core_layout.png)

`llatune_core` (the buffer and its trim DAC) is drawn by `layout/llatune_core.py`
(`make layout`): five parts, each a gdstk module placing the kit's Magic-generated device cells
and drawing its own wires: the input stage (`layout/lin.py`: the pair common-centroid, ABBA over
BAAB, with dummies and an n-tap ring; the mirror interdigitated ABBA, 12 fingers a side), the
output stage (`layout/lout.py`: M6's 48 fingers in one row with its replica M11 in the middle and
a dummy at each end, MD beside it, M7, Mz), the trim DAC (`layout/ltd.py`: one array of units
of eight in series, each binary group about the array's centre, a ring of dummies; over it the
unit's reference, MC's unit among MP's four, RT's twelve bars between dummies, the native
follower that drives the units' gates and its resistor XRF), the passives
(`layout/lcp.py`: Cc, CFF and CPB as MIM columns with their top plates on X, FB and PB, the
divider interdigitated A B B A A B B A between dummies, the substrate under them tapped to VSS)
and the trial's reset (`layout/lrs.py`: the transconductor, its 16-finger tail, XRG6 and XSX, X's
clamp, the phase timing's RC and gates, one table line a device). The top script places them
and wires them (met3 across the channels, met4 up and down), and labels every port and the
probed nets TP, TN, PB, X, G11 and XR. Area: 418.5 x 402.3 um, 168,371 um2
(`llatune_core.area_um2`). Its extraction for simulation (`layout/pex.py`) is
Magic's flat extraction of the GDS with every capacitance to the substrate and between nets, no
wire resistance, and parallel fingers merged; `tests/pex_caps.py` holds each net's total
capacitance within 1 % of Magic's unmerged flat extraction. `signoff run
signoff/llatune_core.toml` runs KLayout's and Magic's DRC, LVS, the extraction, the core's own
phase-margin row at every corner, the `centroid` bench (the W.L-weighted centroids of the pair's
halves, the mirror's, M6 against M11, each trim group against the array's centre and R1 against
R2, read from Magic's flat extraction of the GDS) with its rows, and two planted layout faults:
one unit of the pair drawn on the other side (counts change, caught by LVS) and two units of the
pair exchanged in its pattern (counts kept, caught by the row `pair_centroid`). The picture is
made by `doc/plot_layout.py` (`make layout-png`).

## Using it

```
make          # the whole chain characterised: both signoff runs, then the pending list
make test     # the tests: pytest of measure/, the SAR's logic bench, the layout, then
              # signoff run signoff/llatune.toml and signoff run signoff/llatune_core.toml
```

Both set up what they use on a fresh machine (a Python venv under `build/` with numpy, matplotlib
and pytest; the SAR compiled for ngspice's d_cosim). Single benches while designing:

```
make tables                    # gm/ID tables of the four devices into build/tables/
make netlist                   # each gm/ID-sized device's width against its budget
make loop CORNER=ss TEMP=-40   # loop gain by double injection, one corner; CODE=0..1023 (512 by
                               # default; anything else is refused); SCHEMATIC=1 for the
                               # schematic core; runs in build/make/loop_ss_T-40_C512
make cal SEED=7                # start-up trim transient with mismatch (draw 7: two samples)
make op|step|noise|psrr CORNER=tt [CODE=N]
make trim|startup|ladder|comparator|drift|trial CORNER=tt
make layout                    # the core drawn (build/layout/llatune_core.gds and its extraction),
                               # the extraction's capacitance against Magic's flat extraction, then
                               # signoff's DRC and LVS of it: Magic's DRC count, netgen's verdict
make crossings                 # op, cm, trim, loop, startup, comparator, step, cal, trial and psrr at six
                               # crossed corners (signoff/crossings.toml), nominal: doc/crossings.md
make offset-draws              # the cal bench on three further draws of mismatch (seeds 101, 202,
                               # 303), 20 samples each, every corner: doc/offset_draws.md
make model CORNER=tt           # the model's block runs at one corner and its OpenVAF build
make flow                      # the SAR through the OpenROAD flow: DRC and slacks
make datasheet                 # doc/datasheet.md and doc/plots/ from the last `make` (it runs none)
make layout-png                # its picture, doc/llatune_core_layout.png
make core                      # signoff run signoff/llatune_core.toml
```

On the drawn core's merged extraction one cal run takes 90 to 160 s of one core while the other
cores are busy (106 s on average in the CI run of 4fe5de7: the 10 MHz clock's edges set most of its
17,566 time points), one model run about 10 s, and each of the trial bench's twelve points about
80 s. `.ci/run` on a clean clone of commit 14a6681 took 59 min 45 s on this machine's 8 cores,
with an empty HOME (ended 2026-12-26 19:04 UTC): pytest 79 passed, logic and reset benches 0
failures, the extraction's capacitance 11996.4 fF against Magic's flat 11996.4 fF (every net
within 1 %), `signoff run signoff/llatune.toml` SIGNOFF OPEN (spec 38 of 40 items in 1584 s, the
two open being `psrr` and `psrr_peak`, on the pending list; the five planted faults caught in
1852 s), `signoff run signoff/llatune_core.toml` SIGNOFF PASS (DRC, LVS, extraction, 8 of 8 rows,
both planted layout faults caught). The run is twice its target of about 30 minutes. The fault
stage runs each fault's samples one after another: `msb_leg_unit_short` (the dnl row's 150 model
runs) took 30.8 minutes and `reset_inputs_crossed` (the trial bench's twelve points) 12.3. Every
DC point of a bench that holds the trim DAC takes 30 to 80 Newton iterations: the copy of PB
(five pfets in series, XBP1 to XBP5, with XMX) converges slowly, and the model's core deck falls
back to gmin stepping at most points of its INP sweep on the extraction (the junctions' areas:
without them 7 of 51 points). The trim DAC alone takes 39 iterations a point, and 18 with one
device in place of the five (ngspice by hand, 2026-12-26); that is the next lever on the run
time.

The project needs `signoff`, the machine's sign-off command, on the PATH (with ngspice, Icarus
Verilog and the sky130A kit under `PDK_ROOT`). Only a last line of `SIGNOFF PASS` from
`signoff run signoff/llatune.toml` is signed off; `SIGNOFF OPEN` means that all that failed is on
the pending list. `signoff/llatune.limits.toml` is a locked copy of the specification's limits.

## Rules of use

- `rst_n` stays low until at least 20 us after VDD reaches 1.62 V and VREFH and VREFL are valid:
  the bias needs up to 10 us to start, and a trim that starts earlier can end on a wrong code with
  `done = 1`.
- The 10 MHz clock runs from `rst_n` high until `done` (256 cycles); after `done`, LD follows D
  combinationally and the clock may stop. A new `rst_n` pulse trims again.
- With `rst_n` held low, OUT sits at VREFH (the trial's reset holds it there) and `done` stays
  low; without a clock mid-trim, OUT sits at an open-loop level.
- `rst_n` may rise at any time: the SAR's reset releases through two flops on CLK, and the
  sequence starts on the third rising edge; DONE still rises on the 256th.
- SENSE is the top of the feedback divider: join it to OUT at the load.

## Where things are

`cells/` one SPICE subcircuit per block · `rtl/` the SAR and its cosimulation wrapper ·
`model/` the Verilog-A model and its fit from block runs · `flow/` the OpenROAD flow's
configuration, constraints and timing script ·
`benches/` ngspice decks and their post scripts, the drift bench, the varactor bank model ·
`layout/` the core's drawing (parts and top script, their Magic device scripts) · `measure/`
measurement code (tested by `tests/test_measure.py`) · `design/` gm/ID tables and the sizing check
· `signoff/` configurations, locked limits and pending list · `tests/` logic bench, planted
faults, cases · `doc/` review table with the second review's cases (`doc/design_review.rst`),
design failures (`doc/failures.md`), changes to the plan (`doc/plan-changes.md`), the crossed
corners' table and its generator (`doc/crossings.md`), the results table's generator, the datasheet and its generator, the layout picture with its
generator.
