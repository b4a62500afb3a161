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
Figures of the signoff runs of .ci/run on a clean clone of commit e2e686b, ended 2026-12-25 13:55 UTC (`signoff run signoff/llatune.toml` and `signoff run signoff/llatune_core.toml`); at each corner the worst value and, in brackets, how many were judged; the netlist column as signoff wrote it. Each corner's column names its supply and temperature (and res_high_po and MIM where they are not typical) as the locked limits file sets them; a row run at another condition names it beside the row.

| row | limit | tt: 1.8 V, 27 C | ss: 1.62 V, -40 C, res and cap high | ff: 1.98 V, 85 C, res and cap low | status | netlist |
|---|---|---|---|---|---|---|
| phase_margin | >= 55 deg | 68.58 (3) | 72.17 (3) | 63.41 (3) | met | schematic |
| offset | -0.4 to 0.4 mV | 0.2062 (20) | 0.1894 (20) | 0.24 (20) | met | schematic |
| noise (at 85 C) | <= 80 uVrms | 49.11 (1) | 51.25 (1) | 46.33 (1) | met | schematic |
| settling | <= 1500 ns | 614.5 (3) | 816.2 (3) | 444 (3) | met | schematic |
| dnl | <= 1 LSB | 0.3174 (50) | 0.3259 (50) | 0.3312 (50) | met | schematic |
| supply_current | <= 500 uA | 440.5 (3) | — | — | met | schematic |
| model_dc | <= 0.5 LSB | 0.0073 (1) | 0.0053 (1) | 0.0303 (1) | met | schematic |
| inl | <= 1 LSB | 0.563 (50) | 0.4544 (50) | 1.557 (50) | missed (stretch) | schematic |
| noise_100k (at 85 C) | <= 50 nV/rtHz | 50.29 (1) | 53.73 (1) | 46.66 (1) | missed (stretch) | schematic |
| open_loop_gain | >= 74 dB | 76.1 (1) | 76.71 (1) | 74.62 (1) | met | configured |
| trim_range | >= 6 mV | 7.158 (20) | 6.071 (20) | 7.731 (20) | met | configured |
| trim_step | <= 0.3 mV | 0.2718 (20) | 0.2312 (20) | 0.2971 (20) | met | configured |
| trim_dnl | <= 0.25 step | 0.08233 (20) | 0.09779 (20) | 0.07681 (20) | met | configured |
| ladder_dnl | <= 0.7 LSB | 0.1698 (1) | 0.1536 (1) | 0.1926 (1) | met | schematic |
| comparator_decisions | >= 1 | 1 (1) | 1 (1) | 1 (1) | met | schematic |
| bias_current | 5 to 15 uA | 10.74 (1) | 7.329 (1) | 14.97 (1) | met | schematic |
| bias_start_1us | <= 10 us | 2.586 (1) | 3.734 (1) | 2.001 (1) | met | schematic |
| bias_start_100us | <= 10 us | 0 (1) | 0 (1) | 0 (1) | met | schematic |
| startup_branch | <= 100 nA | 53.51 (1) | 31 (1) | 82.4 (1) | met | schematic |
| logic (no analog corner) | <= 0 | 0 (1) | — | — | met | configured |
| headroom | >= 50 mV | 223 (3) | 87.08 (3) | 90.14 (3) | met | schematic |
| m6_current | >= 110 uA | 239.9 (3) | 144.9 (3) | 356.7 (3) | met | schematic |
| trim_done | <= 256 | 256 (20) | 256 (20) | 256 (20) | met | schematic |
| release_wait | <= 20 us | 20 (20) | 20 (20) | 20 (20) | met | schematic |
| trim_x_excursion | <= 300 mV | 220.8 (20) | 273.1 (20) | 140.1 (20) | met | schematic |
| trim_x_low | >= -0.2 V | 0.3923 (20) | 0.4452 (20) | 0.3499 (20) | met | schematic |
| trim_x_high | >= 0 V | 1.437 (20) | 1.208 (20) | 1.652 (20) | met | schematic |
| trim_g11_low | >= -0.2 V | 0.2666 (20) | 0.2615 (20) | 0.3125 (20) | met | schematic |
| trim_g11_high | >= 0 V | 1.432 (20) | 1.239 (20) | 1.643 (20) | met | schematic |
| logic_reset (no analog corner) | <= 0 | 0 (1) | — | — | met | configured |
| model_cal | <= 0 | 0 (1) | 0 (1) | 0 (1) | met | schematic |
| flow_drc (no analog corner) | <= 0 | 0 (1) | — | — | met | configured |
| flow_setup_10mhz (no analog corner) | >= 0 ns | 58.43 (1) | — | — | met | configured |
| flow_hold_10mhz (no analog corner) | >= 0 ns | 0.156 (1) | — | — | met | configured |
| flow_setup_50mhz (no analog corner) | >= 0 ns | 10.43 (1) | — | — | met | configured |
| flow_hold_50mhz (no analog corner) | >= 0 ns | 0.156 (1) | — | — | met | configured |
| drift (trimmed at -40 C, read at 85 C, and the other way) | <= 0.4 mV | 0.4993 (20) | — | — | missed (stretch) | schematic |
| core_phase_margin | >= 55 deg | 75.08 (3) | 74.06 (3) | 72.59 (3) | met | layout |
<!-- results: end -->

The table is written by `doc/results.py` from the runs' `build/signoff/llatune/spec/values.csv` and
`build/signoff/llatune_core/spec/values.csv`. Rows named in the specification come first; the
project's own rows follow (open-loop gain, trim range, step and linearity, ladder DNL, comparator,
bias start-up, logic and its reset test, headroom, M6's current, trim timing, the levels of X and
G11 in trim, the model's calibration record, the flow's DRC and slacks, the drift after trim),
then the drawn core's locked row. `signoff/pending` is empty: no row is open. The stretch rows
missed (inl at ff, noise_100k, drift) gate nothing; their causes are in the datasheet's
departures and in `doc/failures.md`.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is generated from the same runs by
`doc/datasheet.py` (`make datasheet`, after `make`): pins, rules of use, modes, every row at every
corner with its margin, the drift, the area, the departures from the specification, and its plots
in `doc/plots/`.

Every bench that runs the core (trim, loop, noise, step, cal, drift, model, model_cal) simulates
its extracted netlist: `build/layout/llatune_core_pex.spice`, written by `layout/pex.py` (Magic,
every capacitance, parallel fingers merged into one instance with M and mult; signoff matches it
against the schematic). The op bench, which reads device operating points by name, builds the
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
(`make layout`): four parts, each a gdstk module placing the kit's Magic-generated device cells
and drawing its own wires: the input stage (`layout/lin.py`: the pair common-centroid, ABBA over
BAAB, with dummies and an n-tap ring; the mirror interdigitated), the output stage
(`layout/lout.py`: M6 with its replica M11 and MD beside it in one row, M7, Mz), the trim DAC
(`layout/ltd.py`: one array of stacked units, each binary group about the array's centre, a ring
of dummies) and the passives (`layout/lcp.py`: Cc, CFF and CPB as MIM columns, the divider
interdigitated A B B A A B B A between dummies). The top script places them and wires them (met3
across the channels, met4 up and down), and labels every port and the probed nets TP, TN, PB, X,
G11 and XR. Area: 391 x 305 um, 119,178 um2 (`llatune_core.area_um2` of the same run). `signoff run signoff/llatune_core.toml` runs KLayout's and Magic's
DRC, LVS, the extraction, the core's own phase-margin row at every corner and a planted layout
fault (one unit of the pair drawn on the other side, caught by LVS). The picture is made by
`doc/plot_layout.py` (`make layout-png`).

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
make op|step|noise CORNER=tt [CODE=N]
make trim|startup|ladder|comparator|drift CORNER=tt
make layout                    # the core drawn (build/layout/llatune_core.gds and its extraction),
                               # the extraction's capacitance against Magic's flat extraction, then
                               # signoff's DRC and LVS of it: Magic's DRC count, netgen's verdict
make crossings                 # op, cm, trim, loop, startup, comparator, step and cal at six
                               # crossed corners (signoff/crossings.toml), nominal: doc/crossings.md
make model CORNER=tt           # the model's block runs at one corner and its OpenVAF build
make flow                      # the SAR through the OpenROAD flow: DRC and slacks
make datasheet                 # doc/datasheet.md and doc/plots/ from the last `make` (it runs none)
make layout-png                # its picture, doc/llatune_core_layout.png
make core                      # signoff run signoff/llatune_core.toml
```

On the drawn core's merged extraction one cal run takes about 40 s of one core (37 s at tt,
code 512, `signoff sim`), and the model bench's nominal run about 18 s. `.ci/run` on a clean
clone of commit e2e686b took 20 min 31 s on this machine's 8 cores, with an empty HOME: pytest 26
passed, logic and reset benches 0 failures, `signoff run signoff/llatune.toml` SIGNOFF PASS (spec
34 of 34 items in 521 s, the four planted faults caught in 575 s), `signoff run
signoff/llatune_core.toml` SIGNOFF PASS.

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
- Without a clock, or with `rst_n` held low, OUT sits at an open-loop level and `done` stays low.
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
