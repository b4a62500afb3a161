Design review table
===================

Severity: **major** where a finding breaks a row or a requirement of the specification, leaves
one unguarded, or breaks the product's use; **minor** where it touches only documents, comments
or maintenance.

This is the project's one review table. It holds every finding of *Design review of the plan of
record* (R1 to R7 on the plan of record; R8 to R13, section *Review of the first landing*; R14 to
R26, section *Review of the drawn core, the model and the datasheet*; R27 to R31, section *Review
of the third revision of the plan*), the findings of the later sections that the trial and trim
weight issues took (R32 to R35, section *Review of the whole-range landing*; R36, R37 and R40,
section *Review of the fourth revision of the plan*), those that the supply rejection and noise
issue took (R38, R39 and R41, section *Review of the fourth revision of the plan*; R42 to R44,
section *Review of the supply-rejection change*), the smaller points of those sections, and the two cases of
the second review of the plan, whose text follows the tables. For each: its severity, the fix
made or why there is none yet, what covers it, and its latest figure with the run that made it.

Runs named in the tables:

- *CI run of e2e686b*: the signoff runs of ``.ci/run`` on a clean clone of commit e2e686b, ended
  2026-12-25 13:55 UTC (``signoff run signoff/llatune.toml`` and ``signoff run
  signoff/llatune_core.toml``, every bench of the core on its extraction from the drawing); the
  worst figure over tt, ss and ff unless a corner is named.
- *CI run of f261cea*: the same for commit f261cea (the trial issue), on a clean clone with an
  empty HOME, ended 2026-12-26 02:34 UTC (45 min 49 s).
- *CI run of 611fbc2*: the same for commit 611fbc2 (the range issue), ended 2026-12-25 18:54 UTC,
  19 min 10 s; its rows at the crossings of supply and temperature run within it, and
  ``make crossings`` (*llatune at crossed corners*) adds six crossed corners.
- *design runs*: runs on the schematic while designing, named in *Design failures*.
- ``signoff sim`` *of 402f0d2*: nominal ``signoff sim signoff/llatune.toml BENCH --corner C``
  runs (psrr, step, noise, loop; cal with two seeds) of commit 402f0d2 on its drawn core,
  2026-12-26; the CI run of 14a6681 (the same circuits and drawing) gave the same psrr, noise,
  step and loop figures.
- *CI run of 14a6681*: ``.ci/run`` on a clean clone of commit 14a6681 (the supply rejection and
  noise issue) with an empty HOME, ended 2026-12-26 19:04 UTC (59 min 45 s).
- *the review's run*: the run or calculation the design review gives in its finding, with the
  command where it names one. For a finding still open, that figure is the latest one: no run of
  the project has closed it yet.

Status: *closed* when the fix is made and what covers it is met in the run named; *open*
otherwise. Open findings belong to an issue: *the supply rejection and noise issue* (the current
one), *the fine-range and model issue* (now the issues of the fine range and of the model and
datasheet, in that order), *the drawing issue*, or *the power-down work*.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 7 29 22 22 6

   * - Finding
     - Severity
     - Fix made, or fix planned and its issue
     - Covered by
     - Latest figure (run)
     - Status
   * - R1. The trim trips at 0.65 V, not at the row's 0.80 V, and truncates (offset)
     - major: the offset row
     - Made: the comparator stays on OUT against VREFH; the open-loop gain with Mz off is held at
       74 dB or more at every corner; a half-step unit on TP while CAL makes the SAR round.
     - ``trim`` bench, project row ``open_loop_gain`` (>= 74 dB, every corner, the loop opened at
       AC); row ``offset`` (20 seeds at every corner)
     - open-loop gain 74.6 dB (ff) to 76.7 dB (ss); largest offset 0.240 mV (ff) (CI run of
       e2e686b)
     - closed; at every crossing since R14's fix (74.78 dB at ff, 85 C, 1.62 V, CI run of
       611fbc2)
   * - R2. Trim range and step follow absolute temperature (offset)
     - major: the offset row
     - Made: the pair at W.L = 2304 um2 a side; the trim DAC's units of nfet_01v8 from a local
       diode (*Changes to the plan of record*, section 5); step and trim DNL rows at every
       corner.
     - ``trim`` bench: project rows ``trim_range`` (>= 6 mV), ``trim_step`` (<= 0.3 mV),
       ``trim_dnl`` (<= 1/4 step), 20 seeds at every corner; row ``offset``
     - range 6.07 mV (ss); step 0.297 mV (ff); trim DNL 0.098 step (ss) (CI run of e2e686b)
     - closed at the locked corners; R26 finds the range short of the specification's ±8 mV
   * - R3. The feedback divider starves M6 at high codes (phase margin, settling)
     - major: phase margin and settling rows
     - Made: I7 of 52 units carries M6 and the divider, so that M6 keeps 110 uA or more at code
       1023 at ss.
     - ``op`` bench at codes 0, 512, 1023: project row ``m6_current`` (>= 110 uA); row
       ``phase_margin`` at code 1023
     - M6 144.9 uA (ss, code 1023); phase margin 63.4 deg (ff) or more (CI run of e2e686b)
     - closed; M6 139.6 uA or more at every crossing since R30's fix (CI run of 611fbc2)
   * - R4. The ladder's DNL sensitivity is about 460 times a unit's sigma (dnl)
     - major: the dnl row
     - Made: the model's ladder is its resistor network with each switch's own on-resistance,
       taken from the transistor ladder's block run at each seed; the model's 16 DC codes
       include both sides of 255/256, 511/512 and 767/768.
     - ``model`` bench: rows ``dnl`` (50 seeds at every corner) and ``model_dc`` (16 codes);
       ``ladder`` bench, project row ``ladder_dnl`` (transistor ladder, no mismatch) as the
       cross-check
     - dnl 0.331 LSB (ff); model_dc 0.030 LSB (ff); ladder_dnl 0.193 LSB (ff) (CI run of
       e2e686b)
     - closed
   * - R5. IBIAS has two loads and no owner (offset)
     - major: the offset row
     - Made: one diode, XMPB in ``llatune_buffer``; the trim DAC copies PB into a diode of its own
       units only; the core's benches make IBIAS from an ideal 10 uA source.
     - ``trim`` bench, row ``trim_range`` at every corner
     - range 6.07 mV (ss) or more (CI run of e2e686b)
     - closed
   * - R6. Mz's replica has no headroom at ss, 1.62 V, -40 C (phase margin, settling)
     - major: phase margin and settling rows
     - Made: M6, Mz and the replica of nfet_01v8_lvt; headroom held for every saturated device and
       the replica's source XMR.
     - ``op`` bench (schematic buffer and trim DAC): project row ``headroom`` (>= 50 mV) at codes
       0, 512, 1023, every corner
     - 87.1 mV (ss, code 1023, the tail) (CI run of e2e686b)
     - closed; at every crossing since R14's fix (96.3 mV, CI run of 611fbc2)
   * - R7. The Miller capacitor's inner node X floats during trim (offset, start-up)
     - major: the offset row
     - Made: while NULLEN is low a switch clamps X (to XR since R10); the offset is averaged from
       2 us after ``done``.
     - ``cal`` bench: project row ``trim_x_excursion`` (largest abs(V(X) - V(G11)) while NULLEN is
       low, <= 300 mV), 20 seeds at every corner; row ``offset``
     - 273 mV (ss) (CI run of e2e686b)
     - closed
   * - R8. The first stage is not the specification's (noise, supply, layout)
     - major: a requirement of the specification (its first stage)
     - Made: the specification's stage, a pfet_01v8_lvt pair (l = 6) into an nfet_01v8_lvt
       mirror, its gain reached by sizing; the fold withdrawn (*Changes to the plan of record*,
       section 1).
     - rows ``open_loop_gain``, ``headroom``, ``noise``, ``noise_100k``, ``supply_current``
     - gain as R1; headroom as R6; noise 51.3 uVrms (ss); supply 440.5 uA (tt); spot noise at
       100 kHz 53.7 nV/rtHz (ss) against the stretch row's 50 (CI run of e2e686b)
     - closed; the stretch row ``noise_100k`` is missed after three recorded attempts (*Design
       failures*)
   * - R9. The open-loop gain that gates the trim disagrees with the loop bench by 14 dB
       (offset)
     - major: the offset row's gate
     - Made: the ``trim`` bench opens the loop at AC (SENSE held at AC ground through 1 GH and
       1 F, the divider copied as OUT's AC load); the closed-loop ratio had counted the
       common-mode gain.
     - ``trim`` bench's ``a0_mid_db`` against the ``loop`` bench's ``t_dc_db`` + 6.02 dB
     - tt, code 512: 76.2 dB against 76.6 dB, within 0.4 dB (design runs of ``trim`` and
       ``loop``, *Design failures*, section *Second landing*)
     - closed
   * - R10. X's clamp is dragged down with X, and its row cannot see it (trim)
     - major: the product's use (Mz's junctions near forward bias)
     - Made: the clamp reference XR, a push-pull copy of the replica (MF sources, MD sinks)
       (*Changes to the plan of record*, section 6).
     - ``cal`` bench: project rows ``trim_x_low``, ``trim_x_high``, ``trim_g11_low``,
       ``trim_g11_high`` (within -0.2 V and VDD + 0.2 V), 20 seeds at every corner
     - X at least 0.350 V (ff), G11 at least 0.262 V (ss); both at least 1.21 V under VDD + 0.2 V
       (CI run of e2e686b)
     - closed
   * - R11. The trim DAC's step and DNL rows are judged without mismatch (offset)
     - major: the offset row's trim
     - Made: the trim rows over 20 seeds at every corner; units of nfet_01v8, four w = 1 l = 20 in
       series.
     - project rows ``trim_range``, ``trim_step``, ``trim_dnl`` with 20 samples at every corner
     - as R2 (CI run of e2e686b)
     - closed; R26 finds the step's margin 1 %
   * - R12. The trimmed offset drifts when the temperature moves after start-up (offset)
     - major: the product's use (one trim, then the whole temperature range)
     - Made: measured and published (command bench ``drift``, the README's table and the
       datasheet). Planned: a trim whose weight follows gm1 (with R26), in the fine-range and
       model issue.
     - command bench ``drift`` (trim at -40 C, read at 85 C, and the other way, same die),
       stretch row ``drift`` (<= 0.4 mV, 20 seeds at tt)
     - 0.345 mV at most over 20 seeds (CI run of 611fbc2; 0.499 mV in the CI run of e2e686b)
     - open: the stretch row is met on the project's seeds with the new first stage, nothing done
       to the trim; the trim that follows gm1 comes in the fine-range and model issue
   * - R13. Comments that the runs contradict
     - minor: comments
     - Made: ARST's level (RTL header, buffer header), X's excursion, M6's current, the trim step
       and PB's pole in ``cells/llatune_buffer.spice`` and ``cells/llatune_trimdac.spice`` quote
       the runs.
     - the comments against the runs they quote
     - PB's pole 2.8 MHz (AC from IBIAS to PB, tt, design run on the schematic); M6 145 to
       419 uA (``op`` bench, CI run of e2e686b)
     - closed for the comments it names; the drawn core's review finds three more (smaller
       points below)
   * - R14. The first stage runs out of room at ff, 85 C, 1.62 V (INL, offset)
     - major: a crossing inside the specification's ranges (INL, headroom, gain)
     - Made in the range issue: the mirror at 12 fingers a side and M6 at l = 2 (48 fingers), so
       that the mirror's VGS (TP) meets M6's (TN) and both halves of the pair keep the same room;
       the divider at 2 x 25 kOhm for the gain (*Changes to the plan of record*, sections 4 and
       16; the attempts in *Design failures*).
     - ``cm`` bench: project row ``cm_error`` (<= 0.25 mV); rows ``headroom``,
       ``open_loop_gain`` and ``m6_current``, each at 1.62 and 1.98 V and -40 and 85 C of every
       corner; stretch rows ``inl`` (every corner) and ``inl_low_supply`` (ff, 1.62 V, 20 seeds);
       ``make crossings`` (*llatune at crossed corners*)
     - ``cm_error`` 0.077 mV at most; ``headroom`` 96.3 mV (ss, -40 C, 1.62 V, code 1023, the
       tail); ``open_loop_gain`` 74.78 dB (ff, 85 C, 1.62 V); ``inl`` 0.58 LSB (ff),
       ``inl_low_supply`` 0.60 LSB (CI run of 611fbc2); crossings 180 of 180 figures met
     - closed
   * - R15. The start-up bench loads the bias with a quarter of its real load (bias current)
     - major: leaves the bias window unguarded (M6's current, R3)
     - Made in the range issue: ``benches/startup.spice`` loads each bias copy with a whole
       ``llatune_buffer``; RS at l = 22.4 (was 19.9), the start-up stack at twelve devices
       (*Changes to the plan of record*, section 17).
     - project row ``bias_current`` (6 to 15 uA) at 1.62 and 1.98 V and -40 and 85 C of every
       corner; ``make crossings``
     - 6.63 uA (ss, -40 C, 1.62 V) to 13.58 uA (ff, 85 C, 1.98 V) (CI run of 611fbc2)
     - closed
   * - R16. The model rings where the transistors do not (model)
     - major: the product's use (a PLL simulated with the model)
     - None yet. Planned in the fine-range and model issue: the model's second stage as a Miller
       transconductor, its output impedance falling with frequency as the transistors' does.
     - planned: a project row comparing the model's 256-code step (overshoot, settling) with
       the transistors'; no row today
     - 256-code step 384 to 640 at tt: the model overshoots 74 mV (30 %) and settles in 1002 ns;
       the transistors do not overshoot and settle in 598 ns (the review's run)
     - open
   * - R17. No supply rejection in the model or the datasheet (spurs)
     - major: the product's use (supply ripple becomes VCO spurs)
     - None yet. Planned in the fine-range and model issue: a supply-rejection bench at every
       corner, its curves in the datasheet, a fitted VDD path in the model.
     - planned: a project row comparing the model's VDD path with the transistors'; no bench
       today
     - VDD to OUT, whole chain, code 512, tt: -78 dB at 100 Hz, -42 dB at 100 kHz, -18 dB at
       1 MHz, a peak of 0.35 at 4 MHz; the model's about 1e-18 (the review's run)
     - open
   * - R18. The model's agreement is taken at one trim code (model)
     - major: the model_dc row
     - None yet. Planned in the fine-range and model issue: the offset's level dependence fitted
       at several trim codes.
     - row ``model_dc``, planned also at trim codes 0 and 63; today at the code the core's own
       sweep picks
     - ff, trim code 0: +0.76 LSB at code 1023 (-0.34 at code 0); trim code 63: -0.63 LSB
       (row <= 0.5) (the review's run)
     - open
   * - R19. The datasheet claims a clock that trims wrongly (trim)
     - major: the product's use (the rules of use)
     - Made in the range issue: the datasheet's rules of use allow only the clock of every trim
       run (the corners' parameter fclk, 10 MHz); the flow's 50 MHz closure is stated as timing
       alone (datasheet, README, the flow's constraints, the rows' descriptions).
     - row ``offset`` and the ``cal`` bench's rows, all at fclk = 10 MHz; the flow rows
       ``flow_setup_50mhz`` and ``flow_hold_50mhz`` for timing alone
     - the datasheet generated from the CI run of 611fbc2: rule 2 allows 10 MHz only
     - closed
   * - R20. The core's extraction for simulation drops a fifth of the capacitance (extraction)
     - major: the rows judged on the extracted core (phase margin, noise)
     - Made in the range issue: ``layout/pex.py`` has Magic flatten the GDS before it extracts
       (*Changes to the plan of record*, section 12).
     - ``tests/pex_caps.py`` (run by ``make layout`` and ``make test``): each net's total
       capacitance against Magic's unmerged flat extraction of the same GDS, within 1 %; the
       README and the datasheet say what the extraction holds
     - 73 nets, 7651.5 fF against 7651.5 fF (CI run of 611fbc2); with the old order it reports 112 nets apart
     - closed
   * - R21. Nothing checks the common centroid, and the layout fault changes counts (matching)
     - major: leaves the specification's common-centroid pair unguarded
     - Made in the range issue: command bench ``centroid`` in configuration ``llatune_core``
       (Magic's flat extraction of the GDS, devices grouped by their nets), six project rows, and
       the planted fault ``pair_fingers_exchanged`` (two units of the pair exchanged, counts
       kept).
     - rows ``pair_centroid``, ``mirror_centroid``, ``m6_m11_centroid``,
       ``trim_group_centroid``, ``divider_centroid`` (<= 0.05 um), ``trim_b0_centroid`` (<= half
       a row pitch and a grid step, 0.955 um); faults ``pair_unit_swapped`` (LVS) and
       ``pair_fingers_exchanged`` (``pair_centroid``)
     - 0 um for every group, 0.95 um for bit 0's single unit; both faults caught (CI run of 611fbc2)
     - closed
   * - R22. The MIM bottom plates face the loop's sensitive nodes (substrate)
     - major: the product's use (substrate noise into the input)
     - Made in the range issue: Cc's top plate on X and CFF's on FB (first terminal, met4 side),
       bottom plates on OUT and SENSE; the substrate under the passives tapped to VSS
       (*Changes to the plan of record*, section 18).
     - LVS of the drawn core against the schematic's terminal order (``XCC X OUT``, ``XCFF FB
       SENSE``); the extraction
     - FB to VSS 41.6 fF (77.9 before), X to VSS 33.2 fF (94.5 before), redrawn core's
       extraction; LVS PASS (CI run of 611fbc2)
     - closed
   * - R23. M11 is not matched to M6 (Rz tracking)
     - major: phase margin (Rz's tracking of 1/gm6)
     - Made in the range issue: M11 in the middle of M6's row, a dummy at each end.
     - row ``m6_m11_centroid`` (centroid bench)
     - 0 um (CI run of 611fbc2); ``core_phase_margin`` 66.2 deg or more
     - closed
   * - R24. The specification's own make command fails on a fresh clone (use)
     - major: the product's use (the specification's usage lines)
     - Made in the range issue: TEMP read from make's command line only and never exported;
       CODE outside 0 to 1023 refused; TEMP and CODE in the run folders' names; ``SCHEMATIC=1``;
       ``make datasheet`` starts no run; ``make layout`` ends with Magic's DRC count and netgen's
       verdict.
     - ``make loop CORNER=ss TEMP=-40`` run in a fresh clone with an empty HOME
     - in a fresh clone of b6358a8 with this issue's Makefile: phase margin 77.0 deg (ss, -40 C,
       code 512, ``build/make/loop_ss_T-40_C512``); ``make loop CODE=1024`` stops with a message
       before any run
     - closed
   * - R25. The layout scripts repeat their helpers (maintenance)
     - minor: maintenance
     - None yet. Planned in the drawing issue: one drawing module of primitives that every part
       script uses.
     - the core's DRC, LVS and extraction (configuration ``llatune_core``) must come out as
       before
     - 2,324 lines of Python in six files; ``snap``, ``rect`` and ``via1`` four times each,
       ``via2`` five times with differing geometry (the review's count)
     - open
   * - R26. The trim range falls short of the specification's ±8 mV, and the step holds by 1 %
       (offset)
     - major: a requirement of the specification (the trim DAC's ±8 mV)
     - None yet. Planned in the fine-range and model issue: a unit current that follows gm1, so
       that the step stays flat over temperature and process, sized for ±8 mV at tt with margin
       at every corner; until then the datasheet gives the range as measured.
     - project rows ``trim_range`` (>= 6 mV) and ``trim_step`` (<= 0.3 mV), 20 seeds at every
       corner; no row holds the ±8 mV yet
     - over 20 seeds: range 7.16 to 8.38 mV at tt (median 7.68), 6.07 to 7.15 mV at ss; step
       at ff 0.297 mV on the project's seeds, 0.303 mV on a draw never used in design (the
       review's run)
     - open
   * - R27. Power-down with the clock stopped leaves the trim unfinished (mode change)
     - major: the product's use (power-down)
     - None yet (power-down is not built). Planned in the power-down work: ``done`` by cycle 456
       after PD falls, and the rule of use: the clock runs until ``done``.
     - planned: the power-down rows of the plan of record (*llatune architecture*, section
       *Power-down with retention*: wake-up, PD during trim); none today
     - a case on the plan, no run: after PD falls the trim needs 200 + 256 cycles, so with the
       clock stopped after the first 256 ``done`` never comes (the review's case)
     - open
   * - R28. An ``rst_n`` pulse just after PD falls skips the wait (mode change)
     - major: the offset row after wake-up
     - None yet (power-down is not built). Planned in the power-down work: PD through two flops,
       the 200-cycle wait armed on PD's fall and kept through ``rst_n``; the gate line counted in
       the wake-up budget (30 us, not 20).
     - planned: the power-down rows of the plan of record (wake-up time and offset); none
       today
     - ``rst_n`` low 0.5 to 1.5 us after PD falls: bits 5 to 3 decided 5.6 to 13.6 us after PD
       falls, while the bias needs up to 10 us and the trim DAC's gate line about 9 us more at
       ss (the review's timing on the plan)
     - open
   * - R29. The kept trim misses its row once the temperature has moved (mode change)
     - major: the offset row after wake-up
     - None yet. Planned in the fine-range and model issue: the wake-up offset judged with trim
       and wake at opposite ends of the temperature range, met by a trim whose weight does not
       follow temperature (R26) or by a new trim on wake.
     - today the stretch row ``drift`` (R12) measures the same move without power-down
     - trimmed at 27 C, woken at -40 C: the weight moves from 0.250 to 0.212 mV a step, and a die
       of -2.8 mV native offset reads -0.54 mV against ±0.4 mV (the review's calculation)
     - open
   * - R30. The bias window allows a current that starves M6 (budget)
     - major: phase margin at code 1023 (R3)
     - Made in the range issue: the window 6 to 15 uA, met with about 10 % of margin at both ends
       at every corner and crossing; trim range and step in the crossings' table.
     - project rows ``bias_current`` (6 to 15 uA) and ``m6_current`` (>= 110 uA), each at both
       supply ends and both temperature ends; ``make crossings``
     - bias 6.63 to 13.58 uA; M6 139.6 uA or more (CI run of 611fbc2)
     - closed
   * - R31. Drawing the ladder would move the noise row off its definition (budget)
     - major: the noise row's definition
     - None yet (the ladder is not drawn). Planned in the drawing issue: the noise row's bench
       includes the schematic ladder itself; a project row gives the noise with the drawn
       ladder.
     - row ``noise``, today with the schematic ladder as the specification defines it
     - once the ladder's extraction filters its noise, the signed-off figure would read a few
       per cent low (the review's estimate; no run before the ladder is drawn)
     - open
   * - R32. The trim's decisions lean by up to a step and follow the last decision (binding row)
     - major: the offset row
     - Made in the trial issue: ARST resets the whole second stage to the comparator's trip, in
       two phases (*Changes to the plan of record*, section 19), for five cycles; each trial
       starts at its trip whatever the last decision was.
     - project row ``trial_decisions`` (``trial`` bench: +-1/4 and +-1/2 step after a kept and
       after a dropped bit, both supply ends and both temperature ends of every corner) with the
       planted fault ``reset_inputs_crossed``; row ``offset`` (20 seeds at every corner);
       ``make offset-draws`` (*The offset row on further draws of mismatch*)
     - ``trial_decisions`` 8 of 8 at every corner, supply end and temperature end;
       offset -0.117 to +0.160 mV over the 60 seeded runs (within the 20 % margin of ±0.32 mV)
       (CI run of f261cea); 180 samples on three further draws at each corner all within
       ±0.4 mV, worst +0.177 mV (ff, ``--seed 202``) (``make offset-draws`` of 2026-12-26)
     - closed
   * - R33. The trim bench biases the core from an ideal 10 uA (bench is not the circuit, R15)
     - major: the trim rows
     - Made in the trim weight issue: the trim bench and ``make crossings`` biased by the bias
       block; the unit's current set mostly by VREFH over RT (a res_high_po of RS's kind) and
       19 % by a copy of PB, so that the step follows gm1 (*Changes to the plan of record*,
       section 20); the units eight-deep, the bias's devices larger; project row
       ``trim_range_tt`` (8 mV at tt).
     - rows ``trim_range`` (6 mV, every corner), ``trim_range_tt``, ``trim_step``, ``trim_dnl``
       (trim bench with the bias block, 20 seeds a corner); ``headroom`` now counts MC
     - tt range 8.135 mV at the least, step at most 0.2802 mV (ss, 6.6 % under 0.3 mV), DNL at
       most 0.072 step; mean step 0.2653, 0.2674, 0.2696 mV at tt, ss, ff (trim bench on the
       extraction, 20 seeds a corner, 2026-12-26); a further draw (seeds 21 to 40, schematic,
       RT l 40.8 with XMX on Q) read 8.162 mV and 0.2823 mV
     - closed for the rows; the issue's 10 % margin on the step is not met (6 to 7 %, three
       tries in *Design failures*)
   * - R34. The drift bench trims by rounding, not by the SAR (stretch row, R12, R29)
     - minor: a stretch row
     - Made: ``benches/drift.py`` reads the SAR's code off a DC sweep of the trim code in the
       trim state (loop open, half-step unit on, Mz off, INP at 0.4 V), bit by bit as
       ``rtl/llatune_cal.sv`` decides, at one end of -40 C to 85 C, and reads the offset with it
       at the other.
     - stretch row ``drift`` (20 seeds at tt)
     - at most 0.196 mV with the old gate drive, 20 seeds at tt (design run of 2026-12-26 on
       the schematic); the signed-off figure is the CI run's
     - closed
   * - R35. Supply current at ff is 559 uA (datasheet)
     - minor: documents
     - Made: ``make crossings`` runs the cal bench at the supply row's five codes at tt, ss and
       ff and at the six crossed corners, and ``doc/crossings.md`` and the datasheet give each
       corner's least, mean and most.
     - *llatune at crossed corners*, section *Supply current*; the datasheet's section of the
       same name
     - 400.4 uA at tt, code 512 (cal bench, schematic, 2026-12-26); the specification bounds
       tt only
     - closed
   * - R36. A diode reset starts OUT at M6's VGS, not at VREFH (the trial, R32)
     - major: the offset row's mean
     - Made: no diode reset; phase B servoes OUT to VREFH itself through TN (a transconductor
       from OUT - VREFH, on only in phase B), so the start does not depend on M6's VGS.
     - ``trial`` bench: ``tn_start_mv`` (TN against its trip level at ARST's fall),
       ``out_settled_mv`` (where the reset holds OUT) and ``lean_step`` (the trial's lean from
       its +-1/4 step outcomes); row ``offset``'s mean over 20 seeds
     - lean at most 0.076 step (ss, -40 C, 1.62 V), OUT held 15 to 41 mV under VREFH,
       TN at most 5.2 mV from its trip level at ARST's fall (``signoff sim signoff/llatune.toml
       trial -j 8`` of 2026-12-26, the twelve points of the row); mean offset +0.016 to +0.031
       mV over the project's seeds (CI run of f261cea), +0.10 to +0.22 step over each corner's
       three further draws (``make offset-draws``)
     - closed
   * - R37. A long reset switch makes the reset ring (the trial, R32)
     - major: the trial
     - Made: TN's reset switch XRG6 is w 4, l 0.5 (about 1 kOhm on TN's 8 pF in phase A); phase
       B's loop is compensated by Cc (unity near Gr/Cc, XSX's resistance a left-half-plane
       zero), and OUT slews at the transconductor's tail current over Cc; X stays clamped in
       phase A and sits on TN, already near G11, in phase B.
     - ``trial`` bench: ``out_unsettled_mv`` and ``tn_unsettled_mv`` (OUT and TN against their
       operating points with ARST high, at ARST's fall after a rail); rows ``trim_x_excursion``,
       ``trim_x_low``, ``trim_x_high``, ``trim_g11_low``, ``trim_g11_high``
     - at ARST's fall OUT within 2.7 mV of its level with ARST held (ff, 85 C, 1.98 V)
       and TN within 4.9 mV (ss, 85 C, 1.98 V): TN follows PB back from the kick that OUT's
       swing gives it through M7; every decision right (the same run); X at most 233 mV from
       G11 in trim (row 300), X and G11 within the rails (CI run of f261cea)
     - open for the settling: the review's 1 mV is not met by TN (4.9 mV) nor at every
       point by OUT (2.7 mV); the decisions and the lean show no cost
   * - R40. The supply row misses the ladder's worst codes (budget)
     - major: the supply row
     - Made: the locked limits copied again from the lock (``supply_current`` at codes 0, 341,
       512, 682 and 1023, limit 500 uA); the cal bench runs every code.
     - row ``supply_current`` (tt)
     - 447.4 uA at code 341, the worst of the five codes (CI run of f261cea)
     - closed
   * - R38. A smaller divider costs the open-loop gain (budget, R1, R14)
     - major: the noise route
     - None needed: R1 + R2 stays at 2 x 25 kOhm; the noise route it closes is recorded in
       *Design failures* (section *Supply rejection and noise*).
     - row ``open_loop_gain`` (>= 74 dB at every crossing); the noise bench's shares
     - the divider 26 to 28 % of the noise power over the band, 32 % at 100 kHz (noise bench,
       drawn core, ``signoff sim`` of 402f0d2)
     - closed
   * - R39. A smaller ladder unit doubles the error of the 5 Ohm references (budget, R4)
     - major: the noise route
     - None needed: the ladder's unit stays at 10 kOhm.
     - rows ``ladder_dnl``, ``dnl``, ``inl``; the noise bench's shares
     - the ladder 24 to 25 % of the noise power (the same runs)
     - closed
   * - R41. The input pair's n-well on VDD carries supply ripple to OUT (supply rejection)
     - major: supply rejection, a VCO's tuning line
     - Made: the pair in a well of its own (VW), 200 kOhm from VDD and an nfet_01v8 of 6400 um2 to
       VSS (about 50 pF), tied to VDD by a switch while CAL is high (*Changes to the plan of
       record*, section 21); the ``psrr`` bench on the whole chain with the bias block.
     - bench ``psrr`` (codes 0, 512, 1023, every corner), project rows ``psrr`` and
       ``psrr_peak``; ``make crossings``
     - VDD to OUT at tt, code 512: -56.5 dB at 100 kHz, -40.7 dB at 1 MHz, peak -29.7 dB (was
       -38.6, -15.9 and -8.1); with the well held at AC, -41.3 dB at 1 MHz: the well's path is
       under the rest (drawn core, ``signoff sim`` of 402f0d2)
     - closed for the well's path; the rows are R42's
   * - R42. The filtered well misses both psrr rows (budget)
     - major: rows ``psrr`` and ``psrr_peak``
     - Made in part: PB's filter (R43); the rest is I7's path, which a cascode has no room to cut
       at 1.62 V with OUT at 1.3 V. Attempts in *Design failures*.
     - project rows ``psrr`` (<= -40 dB, 10 kHz to 1 MHz) and ``psrr_peak`` (<= -30 dB)
     - worst -36.2 dB and -25.3 dB at ss, code 1023; ``psrr`` met at tt (codes 0, 512), ss
       (code 0) and ff, ``psrr_peak`` at tt (code 0) and ff (codes 0, 512) (the same runs)
     - open: both rows in ``signoff/pending`` with these figures
   * - R43. A second path through PB carries the supply above about 300 kHz (budget)
     - major: supply rejection
     - Made: the bias block's current moves about 20 %/V with VDD; PB's filter went from 9 kOhm to
       50 kOhm with 27 pF more from PB to VDD (CPC), bridged while CAL is high, and PB is drawn
       between VDD wires (its wiring and cell capacitance to other nets had cost 8 dB).
     - the ``psrr`` bench's variants (well held; well and PB held) print each path's share;
       row ``settling`` (a longer filter failed it at ss)
     - at tt, code 512, 1 MHz: -40.7 dB as built, -46.9 dB with PB held too; settling 1290 ns at
       ss (the same runs)
     - closed for the filter; I7's own path is R42's
   * - R44. The filtered well costs 4 to 5 degrees of phase margin (binding row)
     - major: ``phase_margin``
     - Made: the well's capacitor is about 50 pF to VSS, an AC ground across the loop's band.
     - rows ``phase_margin`` (ff, code 1023 among them) and ``core_phase_margin``; project row
       ``well_at_done`` (the well within 10 mV of VDD from ``done``, cal bench)
     - phase margin 57.66 deg at ff, code 1023 (was 58.55); the well at most 0.37 mV under VDD
       from done (ss, 20 seeds) (CI run of 14a6681)
     - closed
   * - Second review, case 1. A trim that starts before the bias runs
     - major: the offset row
     - Made: the rule for ``rst_n`` (low until at least 20 us after VDD reaches 1.62 V with the
       references valid); the ``cal`` bench ramps VDD and releases ``rst_n`` at that minimum.
     - ``cal`` bench: project rows ``release_wait`` (<= 20 us) and ``trim_done`` (<= 256), row
       ``offset``
     - ``release_wait`` 20 us and ``trim_done`` 256 in all 60 seeded runs; largest offset
       0.240 mV (ff) (CI run of e2e686b)
     - closed; R28 carries it to power-down
   * - Second review, case 2. LD after ``done`` without the start-up clock
     - major: the product's use (the clock stopped after ``done``)
     - Made: ``ld = done ? d : 512``, combinational; the clock may stop after ``done``.
     - logic bench (clock stopped after ``done``, seven changes of D), project row ``logic``;
       planted fault ``ld_registered``
     - ``logic`` 0 failures; ``ld_registered`` caught (CI run of e2e686b)
     - closed

Smaller points
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 7 27 22 16 6

   * - Point (section)
     - Severity
     - Fix made, or fix planned and its issue
     - Covered by
     - Latest figure (run)
     - Status
   * - Noise at ss with res_high_po high and 85 C, about 46 nV/rtHz and 44 uVrms (plan of
       record)
     - major: the noise rows
     - Made: the budget's targets set at 48 nV/rtHz and 50 uVrms.
     - rows ``noise`` (<= 80 uVrms) and ``noise_100k`` (stretch, <= 50 nV/rtHz), every corner at
       85 C
     - 53.64 uVrms and 60.31 nV/rtHz at ss, over both budget targets; the noise row met; the
       shares at 100 kHz (ss): divider 32.6 %, mirror 30.7 %, ladder 25.2 %, pair and tail 11.0 %
       (``signoff sim`` of 402f0d2)
     - open: the stretch row is missed (R8); three further attempts through the first stage's
       current and the mirror's inversion, none under 52.9 nV/rtHz at tt (*Design failures*)
   * - The offset row is 60 start-up transients: one run held to 3 CPU-minutes (plan of record)
     - minor: run time
     - Made: one cal run timed on the drawn core's merged extraction.
     - the README's timing of one run
     - 37 s of one core at tt, code 512 (``signoff sim``, named in the README)
     - closed
   * - Without a clock, or with ``rst_n`` held low, OUT sits at an open-loop level and ``done``
       stays low (plan of record)
     - minor: documents
     - Made: the datasheet's rules of use (rule 4) and its table of modes, and the README's rules
       of use, state it; since the trial issue OUT sits at VREFH while ``rst_n`` is held low (the
       reset's phase B), at an open-loop level only with the clock stopped mid-trim.
     - project row ``logic_reset`` (the SAR's reset bench: power-up with no clock among its
       cases)
     - 0 failures (CI run of e2e686b)
     - closed
   * - Two review documents; the specification names this file for the table (drawn core)
     - minor: documents
     - Made: the review table of the first landing merged here and its file removed.
     - this file
     - one table, R1 to R44 and both cases
     - closed
   * - The datasheet's header names a build folder of another machine (drawn core)
     - minor: documents
     - Made in ``doc/datasheet.py``: the header names the runs by paths relative to the checkout
       that holds them, and the checkout by its HEAD alone.
     - the generated header
     - ``doc/datasheet.md`` generated from the CI run of 611fbc2 names ``build/signoff/...``
       of this checkout only
     - closed
   * - Comments that the runs contradict: the trim DAC's header, XCC's phase margin, the bias
       spread (drawn core)
     - minor: comments
     - Made in the range issue: the trim DAC's header points to the rows and the README for its
       seeded figures; XCC's comment quotes the loop bench on the extracted core (58 deg or more,
       58.2 at ff, 85 C, 1.62 V, code 1023); the bias header quotes the startup bench with the
       buffer as its load.
     - the comments against the runs they quote
     - phase margin 58.67 deg at ff, code 1023; bias 6.63 to 13.58 uA (CI run of 611fbc2)
     - closed
   * - In ``model_cal`` the half-step unit is half the LSB weight instead of measured, and the
       comparator has no offset (drawn core)
     - minor: the model's calibration record, which no row of the specification reads
     - None yet: the half-step unit measured and the comparator's offset modelled. No issue is
       named for it yet.
     - project row ``model_cal``
     - 0 failures (CI run of e2e686b), with the unit and offset as the review describes
     - open

Found in the range issue's runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 7 29 22 22 6

   * - Finding
     - Severity
     - Fix made, or fix planned and its issue
     - Covered by
     - Latest figure (run)
     - Status
   * - The trim's decisions lean one way: the offset after trim sits mostly positive, up to one
       step high (offset)
     - major: the offset row's margin
     - Made in the trial issue (R32): each trial starts at its trip (*Changes to the plan of
       record*, section 19). Three earlier attempts are in *Design failures*.
     - row ``offset`` (20 seeds at every corner); ``make offset-draws``; row
       ``trial_decisions``
     - before: 0.391 mV at ff, seed 14; mean 0.17 mV at tt, 0.10 at ss, 0.20 at ff (CI run of
       611fbc2); 0.419 mV on ``--seed 3``. Now: -0.117 to +0.160 mV, means +0.016 to +0.031 mV
       (CI run of f261cea); three further draws a corner within ±0.4 mV, worst +0.177 mV
       (``make offset-draws`` of 2026-12-26)
     - closed

Second review of the plan: cases that held
------------------------------------------

Cases found by reading the plan and the specification in a second review, each checked here by the
shortest run that shows it, and kept as a row or a test of the project.

1. A trim that starts before the bias runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan gave no minimum time for ``rst_n`` low after power-up, and nothing tells the logic that
the bias is ready. The bias may need up to 10 us after VDD reaches 1.62 V. If ``rst_n`` rises at
the end of a fast VDD ramp, the first bits are compared while I7 may still be off; the divider then
holds OUT near 0 V, the comparator says "below", and the top bits are kept whatever the die
needs. The trim finishes on a wrong code with ``done = 1``. A cal bench that starts from a settled
supply can't see this.

Shown: the cal bench with ``rst_n`` released at the end of the 1 us ramp (``--at twait=0``,
ss, code 512, 20 seeds) ended 8 of 20 seeds outside +-0.4 mV, down to -2.0 mV, and no seed below
trim code 32: bit 5 was kept every time, as the case says. With the release at the rule's minimum
the same 20 seeds lie within -0.106 to +0.093 mV (signoff sim runs of 2026-12-25).

What stands now:

- the rule: ``rst_n`` stays low until at least 20 us after VDD reaches 1.62 V and the references
  are valid. It is written in the header of ``rtl/llatune_cal.sv``, in the README and in the
  datasheet's rules of use (rule 1);
- the cal bench ramps VDD and the references from 0 in 1 us and releases ``rst_n`` at exactly that
  minimum (20 us after VDD reaches 1.62 V, or its final value when lower); it prints
  ``release_us``, ``done_us`` and ``done_cycle``, and the offset row (20 seeds at every corner)
  is judged on these runs;
- the project row ``release_wait`` (``cal.wait_us`` at most 20) keeps the bench at that minimum, so
  the offset row is judged where the rule is tightest; ``trim_done`` (``cal.done_cycle`` at most
  256) holds the timing.

The start-up bench (the bias loaded by the buffer itself) gives the bias within 10 % of its final
current 2.9 us (ff) to 5.4 us (ss) after VDD reaches 1.62 V, inside the 20 us (CI run of 611fbc2).

2. LD after ``done`` without the start-up clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan wrote "``done = 1`` with ``ld = d`` by cycle 256", which an RTL designer may read as a
register clocked by ``clk``, or as a single load. A user of a low-noise VCO will stop the 10 MHz
start-up clock once ``done`` is 1; with a registered ``ld`` the DAC then stops following ``d``.
No locked row would notice: the settling bench drives the analog top's LD pins directly, and the
cal runs hold ``d`` fixed.

What stands now:

- ``ld = done ? d : 512`` is combinational in ``rtl/llatune_cal.sv``, and the header says that the
  clock may stop after ``done``; the README and the datasheet's rules of use (rule 3) say so;
- the logic bench stops ``clk`` after ``done``, changes ``d`` seven times and checks ``ld`` after
  each change, checks that the state holds with the clock stopped, and that a reset without a clock
  returns the logic to the trim state; its ``failures`` count is the project row ``logic``;
- a planted fault, ``tests/faults/ld_registered.patch``, makes ``ld`` a register clocked by
  ``clk``: the logic bench then reports 7 failures (LD stuck at its last value with the clock
  stopped), and the configuration lists it as a fault that the ``logic`` row must catch.
