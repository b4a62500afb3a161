# Changes to the plan of record

Where a simulation showed the plan of record (the architecture document) wrong, the design moved
and the change is listed here with the run that showed it. No limit of the specification moved,
and the specification's own choices (its blocks, devices and techniques) stand.

## 1. First stage: the specification's pair into a mirror (the fold withdrawn)

The first landing folded the pair into nfet_01v8 sinks under a cascode mirror, on a gain figure
that turned out to count the common-mode gain (Design failures, second landing). The first stage
is now the specification's: a pfet_01v8_lvt pair (w = 16, l = 6, 24 fingers a side, W.L = 2304 um2)
into an nfet_01v8_lvt mirror (w = 11, l = 4, 4 fingers a side); TP is the mirror's diode side,
TN its output and M6's gate. The open-loop gain, measured with the loop opened at AC, is 76.1 /
76.7 / 74.6 dB at tt / ss / ff (trim bench) against the 74 dB of design review R1, with the
changes below.

## 2. Input pair wells on VDD

Plan: the well tie "chosen for" the pair's saturation at INP = 0.15 V. With the wells on VDD the
body effect lifts the common source most where it is needed (INP = 0.15 V); the op bench reads the
pair at least 90 mV above saturation at ff, code 0.

## 3. PB's family at a quarter of the plan's density

Plan: 5 uA units from PB, sized for headroom at 1.62 V. Found: the tail in triode at ss, code 1023
(Design failures). Now every PMOS source of PB (the diode, the tail, I7, the replica's source and
the trim DAC's feed) copies a unit of pfet_01v8_lvt w = 32 l = 2 (drawn as two w = 16 fingers).

## 4. The divider at 2 x 25 kOhm

Plan: R1 = R2 = 10 kOhm (20 nV/rtHz at OUT). Found: with 10 kOhm the open-loop gain at ff was
73.2 dB (trim bench), under 74 dB; with 15 kOhm it held at the locked ff corner (74.6 dB) but
fell to 73.7 dB at ff, 85 C, 1.62 V (design review R14), where the divider is a third of the
second stage's load. Now R1 = R2 = 25 kOhm, each four equal units (w = 2.85, l = 55) drawn
interdigitated with dummies: 31 nV/rtHz at OUT at 85 C, 74.78 dB at ff, 85 C, 1.62 V with the
changes of section 16, and 26 uA less in the divider at code 1023 for M6. CFF is four MIM units
(7 pF), matched to the pair's gate capacitance at INN; Cc is six units (9 pF).

## 5. Trim DAC: nfet_01v8 units from a local diode

Plan: 63 unit current cells from PB. Found: PMOS units copying PB drift with temperature against
the pair's gm1 and, at PB's density, mismatch too much for the step and DNL rows over 20 seeds
(Design failures). Now each unit is four nfet_01v8 w = 1 l = 20 in series under one gate VBT,
sinking from TN (bit = 1, raises OUT) or TP; VBT is a diode of 18 units fed from PB at 1/8 of its
unit. IBIAS still has one owner (design review R5): the trim DAC copies PB and keeps a diode of its
own only for its units. A follower (XHLP, with a MOS capacitor on its input node) drives the
units' gates, so that they settle within 9 us of power-up at ss, before the trim starts. The
half-step unit sinks from TP while CAL is high.

## 6. X's clamp reference XR (design review R10)

Plan: X clamped to the replica's copy of M6's gate voltage. Now X is clamped to XR, a push-pull
copy of the replica (MF, a copy of M10 with its gate on ZB, sources; MD, a copy of M11, sinks),
which carries Cc * dOUT/dt while OUT slews in trim; it stays on after trim (15 uA). ARST still
resets M6's gate to G11.

## 7. A reset of M6's gate during trim (port ARST)

Plan: the SAR sets a trial bit and clocks the comparator 38 cycles later, with the first stage
integrating freely. Found (first landing): the first stage's imbalance near the threshold needs
more than a bit's 4 us to bring M6's gate back from a rail. Now `llatune_cal` has an output `arst`,
high in reset and from the cycle after each comparator decision to two cycles into the next trial;
in `llatune_buffer` it closes a switch from TN to G11. Ports: `llatune_buffer` ends in
`... CAL NULLEN ARST X G11`, `llatune_core` in `... CAL NULLEN ARST`, the top `llatune` in
`... CAL NULLEN ARST CMPCLK CMPOUT`.

## 8. X and G11 are nets of the core

So that the cal bench's probes of X and G11 name the same nets on the schematic and on the
extracted core, the buffer brings them out as ports and the core joins them by name; the drawing
labels them (with TP, TN, PB and XR).

## 9. Signoff cells and configurations

The core is drawn: `llatune_core` has its layout in `signoff/llatune.toml` and a configuration of
its own, `signoff/llatune_core.toml` (DRC, LVS, extraction, the locked core_phase_margin row and a
planted layout fault). The top `llatune` is no listed cell: the decks include
`cells/llatune.spice`. The buffer and the trim DAC stay listed so that the op bench can build the
core from their schematics and read its devices' operating points.

## 10. Reset rule for rst_n

Plan: no minimum time for `rst_n` low after power-up. Rule now (second review, case 1): `rst_n`
stays low until at least 20 us after VDD reaches 1.62 V and the references are valid. The cal bench
releases it at exactly that minimum after a 1 us ramp; the RTL header and the README state it.

## 11. Supply current

Plan: 380 uA. The cal bench reads at most 440.5 uA at tt (the drawn core, the CI run named in
the README), under the specification's 500 uA: I7 of 52 units (260 uA at tt, so that M6 keeps 110 uA at ss, code 1023),
a 60 uA tail, the replica and XR's 30 uA.

## 12. The core's extraction for simulation: flattened, parallel fingers merged

The plan simulated signoff's own extraction of the drawn core, one instance per finger: 802
transistors and resistors, where the schematic has about 60. One start-up transient on it took
3.5 to 4.5 CPU-minutes, and CI 38 to 40 minutes on 8 cores, over the 30 that the model's issue
sets. `layout/pex.py` (run by `make layout` after the drawing) extracts the same GDS with Magic,
every capacitance kept (cthresh 0), but with `ext2spice merge conservative`, which joins fingers
with the same terminals, W and L into one instance with M = the count; beside M it writes
mult = M, so that the kit's mismatch (which scales with 1/sqrt(W L mult)) keeps each merged
device's spread at its fingers' average, as the schematic's m = N mult = N does. The netlist has
113 instances and 461 capacitors; signoff takes it as the core's `extracted` netlist and matches
it against the schematic (`signoff run signoff/llatune_core.toml --only drc,lvs,pex`: 100
devices and 16 ports match). It first extracted the hierarchy and wrote it flat, which lost the
capacitance between the parts' wires (5754 fF against 7006 fF in Magic's flat extraction, design
review R20); Magic now flattens the GDS before it extracts, and `tests/pex_caps.py` (run by
`make layout` and `make test`) holds every net's total within 1 % of an unmerged flat extraction
of the same GDS. One cal run at tt on it took 37 s
(`signoff sim signoff/llatune.toml cal --corner tt --at code=512`), the model bench's nominal run
at tt 18 s.

## 13. The Verilog-A model: what it holds beyond the plan

The plan named the model's parts: the ladder's network with each switch's on-resistance and the
5 ohm references, the buffer's gain, offset, trim weights, pole and output resistance, and its
noise. Against the whole transistor chain (the model bench's 16 codes) two more terms proved
needed, each recorded in Design failures:
- the output level `vmid` at which the offset is taken is the unloaded one: the core's output
  resistance (about 13 kOhm open loop, tt) carries the divider's current;
- the change of the offset with the input level, as a fifth-order polynomial of VLAD fitted to
  the core's closed-loop INP sweep: the pair's common-mode rejection, which at ff (85 C) bends
  OUT by 1.1 LSB at code 0 as the input nears 0.15 V.
The model's trim, comparator and CAL behaviour (open loop with Mz off, the half-step unit, ARST,
the comparator tracking while CMPCLK is high) serve the calibration bench `model_cal`.

## 14. The flow's second clock: 50 MHz, timing alone

The issue asked for timing at 10 MHz and at the fastest clock the SAR may see. The flow is routed
once, constrained at 50 MHz, and timed at both periods (`flow/run.sh`), so that a faster clock
can never break the state machine. That closure is timing alone: the trim is shown at 10 MHz
only (each bit's 40 cycles let OUT recover from a rail), and at 50 MHz the nominal die ends one
trim code off (design review R19: code 32 instead of 33, offset 0.338 mV). The datasheet allows
only the clock of the cal rows, 10 MHz.

## 15. A reset synchroniser in the SAR

The SAR reset every register directly from rst_n. rst_n's release now reaches the state through
two flops on clk (`rsync` in `rtl/llatune_cal.sv`), so a release at any time is safe (Design
failures). The sequence proper starts on the third rising edge after rst_n: the bits take
edges 3 to 242, nullen rises on edge 243 and cal falls on edge 251 (eight cycles for Mz, as
before), and done rises on edge 256, five cycles after cal instead of seven, so that the code is
still set within the specification's 256 cycles (rows trim_done and logic).

## 16. The first stage for the whole range (design review R14)

The mirror's VGS sets the pair's drains: XM2's at TP (the diode) and XM1's at TN (M6's gate). At
ff, 85 C, 1.62 V the mirror of 4 fingers stood 80 mV above M6's VGS, XM2 neared triode at
INP = 0.15 V, and the input-referred error moved 1.9 mV over the input range. Now the mirror has
12 fingers of w 11 l 4 a side (gm/ID 17 at tt, `design/budgets.toml`) and M6 48 fingers of w 20
l 2 (the same W/L as 24 of l 1, a higher VGS and gm6/gds6): TP and TN within about 10 mV, so both
halves keep the same room, and the error moves at most 0.07 mV at every corner at both supply
ends and both temperature ends (project row cm_error). M11 and MD follow M6 (4 fingers of l 2).
The attempts that failed are in Design failures. Cost: output noise 55.1 uVrms at ss, 85 C
(51.3 before), phase margin 58.7 deg at ff (63.4), settling 1244 ns at ss (816), all on the
extracted core (`signoff sim signoff/llatune.toml loop step noise --samples 0`, 2026-12-25).

## 17. The bias's RS for the whole range (design review R15, R30)

Loaded by the buffer itself, the bias read 15.19 uA at ff, over the row's 15 uA. RS is now l 22.4
(was 19.9): 6.63 uA at ss, -40 C, 1.62 V to 13.58 uA at ff, 85 C, 1.98 V, 9.73 uA at tt; the
row is 6 to 15 uA, where M6 keeps 110 uA at code 1023 (R30), at both supply ends and both
temperature ends of every corner. The start-up branch's always-on stack has twelve devices (was
ten): at ff, -40 C, 1.98 V it drew 94 nA against the row's 100 (crossings); now 78 nA, and the
bias starts within 5.4 us at ss (3.8 before; row 10 us, `make crossings` and the CI run of
611fbc2).

## 18. The core redrawn (design review R22, R23)

The MIMs' top plates (the first terminal, met4 side) face the quiet nodes: Cc's on X, CFF's on
FB, CPB's on PB; their bottom plates (met3, over the substrate) on OUT, SENSE and VDD. The
substrate under the passives is tapped to VSS (a ring, strips between the divider's bars and
under the MIM columns): FB's capacitance to VSS fell from 77.9 to 41.6 fF, X's from 94.5 to 33.2
fF. M11 sits in the middle of M6's row (MD | dummy | 24 of M6 | M11 | 24 of M6 | dummy | Mz), so
that the replica that sets Mz's gate shares M6's centroid. The wider output row moved the trim
DAC above the output stage: the core is 336.7 x 369.6 um (124,449 um2; 391 x 305 um before).

## 19. The trial's reset to the trip, in two phases (design review R32, R36, R37)

Plan (fourth revision, *The trim's trial*): each trial starts at the comparator's trip, for
instance by a transconductor that drives TN from OUT - VREFH while ARST is high, with the
reset's time constant under about 40 ns and X inside its clamp. Built so, with two changes that
runs forced (*Design failures*, *The trim's trial*):
- The reset has two phases inside ARST. Phase A (about the first 70 ns, set by RDL and CDL, an RC
  from ARSTB): TN to G11 through XRG6 with X clamped, so that TN comes back from wherever the last
  trial left it while X stays put. Phase B (the rest of ARST): X joined to TN through XSX and its
  clamp open, the transconductor RA/RB (16 units of tail, on only in phase B) servoing OUT to
  VREFH with Cc as its Miller capacitor. Loop: unity gain at Gr/Cc, Cc with XSX's resistance as
  its nulling resistor, a zero in the left half plane (*Feedback, Stability and Compensation*,
  Sections 11.6 and 11.7); OUT slews at the tail's current over Cc, so Cc's current through X stays the
  tail's. A transconductor alone (X joined to TN at ARST's rise) let X jump to TN's far level
  (300.7 mV at ss); M6 diode-connected through a stored level shift slewed OUT at 25 V/us and
  dragged X 350 mV through its clamp.
- ARST lasts five cycles, not three (`ARST_END` in `rtl/llatune_cal.sv`): ARST rises at the edge
  after each decision (edge 40i + 42), the next trial bit is set on the edge after it, and ARST
  falls on edge 40(i+1) + 7; the trial integrates for 34 cycles before the comparator's clock
  (36 before). With an exact start a quarter step moves OUT by about 140 mV in that time (trial
  bench, tt), far above the comparator's offset over A0.
- `llatune_core` and `llatune_buffer` have a port VREFH, the servo's reference, at the end:
  `llatune_core` ends in `... CAL NULLEN ARST VREFH`, `llatune_buffer` in `... ARST X G11 VREFH`.
  The top `llatune` joins it to its VREFH; its own ports are unchanged.
- With `rst_n` held low the SAR holds ARST high, so OUT sits at VREFH (phase B), not at an open-loop
  level.
The bench `trial` (the core with the bias block, the ladder at code 512 and the comparator) runs
one trial after a kept and after a dropped bit at residuals of +-1/4 and +-1/2 step, read as the
SAR reads it; the residual is the trim code nearest the balance plus a current into TN, where the
first stage's imbalance gm1*Vos arrives (INN is tied to INP in trim, so no input-referred voltage
can be applied through the core's pins). Project row `trial_decisions` (8 of 8) at every corner's
supply and temperature ends; the planted fault `reset_inputs_crossed` (the transconductor's inputs
swapped in the schematic and the drawing) is aimed at it.

## 20. The trim unit's weight made to follow gm1 (design review R12, R26, R33)

The step is 2·I_unit/gm1. The beta-multiplier makes the pair's gm1 about proportional to 1/RS
(its current is n·UT·ln 4/RS, and the pair sits near gm/ID 13), while the old unit, a copy of PB,
followed the bias current itself: the step grew from ss to ff. Measured on the trim bench with the
bias block making IBIAS (R33; 20 seeds a corner), with the old unit the range read 5.98 mV at ss
and the step 0.303 mV at ff. The analysis, from runs on the schematic while designing:

- a unit set by PB alone (XMBT's copy, any area) moves the step by +24 to +45 % from ss to ff and
  over temperature at tt;
- a unit set by VREFH over a resistor RT of RS's kind (res_high_po, a VI loop) cancels RS's
  spread and most of the bias's temperature slope, but leaves ss about 5 % high against tt
  (the pair's gm/ID moves with temperature where VREFH/RT does not);
- each of the two alone gives step(ss) + step(ff) ≥ 2·step(tt), so any mix I_unit =
  a·VREFH/RT + b·I(PB) does too (the step is a sum of the two terms, each over the same gm1):
  the best mix sets ss equal to ff and leaves tt lowest. Built so: MP carries 1.27 uA through
  RT and 0.29 uA (19 %) from PB's copy (XBP stack, XDO, XMX, which drains from MP's diode GP,
  outside the VI loop: *Design failures*); MC copies a quarter into the diode of eight units.
  Mean step 0.2653, 0.2674 and 0.2696 mV at tt, ss and ff (trim bench, 20 seeds, extracted
  core, 2026-12-26): ss and ff 0.8 to 1.6 % above tt. A seventh from PB had read ss and ff
  within 0.2 % of each other and 0.7 % above tt, but only because MC was short of room at ss
  (*Design failures*); with MC given its room the mix moved to 19 %.

The unit became eight nfet_01v8 w 1 l 20 in series (was four), the bias block's MN1, MN2 and
MN5 w 160 l 4 (was w 40 l 1) and MP3, MP4 w 16 l 8 (was w 4 l 2), so that the bias's mismatch
(which moves gm1 and not RT's current) is a small part of the step's spread: the mean step's
spread across dies reads 0.85 % (sd) at tt, 1.2 % at ss, 0.7 % at ff, and RS moved to l 21.4 to
keep the bias current's window (6.65 uA at ss, 13.48 uA at ff, startup bench).

RT sets the range. At l 41.15 per segment the tt range reads 8.135 mV at the least and the
major carry 0.2802 mV at the most (ss), 6.6 % under 0.3 mV, on the project's seeds on the drawn
core's extraction (trim bench, 2026-12-26). With XMX still on Q and RT at l 40.8, currents
within 0.7 % of these, the schematic read 8.237 mV and 0.2790 mV on the project's seeds and
8.162 mV and 0.2823 mV (5.9 %) on a further draw (seeds 21 to 40). The issue
asked for 8 mV at tt and 10 % of margin on the step at once; the two sit one unit current apart.
The window between them, step_max/lsb_min at most 0.27/0.254 = 1.063, is narrower than the
spread over 20 dies and the three corners: the carry's error alone has a sd of 1.5 to 2.7 % of
a step, the mean step's spread across dies is 0.7 to 1.8 %, and ss and ff sit 1.1 to 1.5 % above
tt. Of that spread the bias block, the buffer, MP against MC and the PB copy each give 0.4 to
0.6 % (sd, 20 seeds at tt with mismatch on one group of devices at a time, schematic), the
units 0.07 %, RT and the OTA 0.15 % each. RT is set so that the tt range holds with about 2 % to
spare on every draw tried (at lower currents it missed on a further draw and on the
extraction); the step keeps 6 to 7 % of margin, not 10 % (*Design failures*, three tries).

The step still follows the supply through the bias current and the buffer's tail: at tt,
nominal, it falls 7 to 12 % from 1.62 V to 1.98 V and rises 3 to 8 % from -40 C to 85 C
(0.2342 mV at -40 C, 1.98 V to 0.2732 mV at 85 C, 1.62 V). At the crossings with the lowest
supply the major carry comes nearest 0.3 mV: 0.2983 mV at ff, 85 C, 1.62 V and 0.2978 mV at ss,
-40 C, 1.62 V with res low (`signoff sim signoff/crossings.toml trim --corner ff_hot_low` and
`ss_rc_low`, 20 seeds, extracted core, 2026-12-26): met, with 0.6 % to spare, so another draw can
miss there. The supply rejection issue, which mends PB's path from VDD (the tail's and the
bias's), is where the step's supply dependence can shrink. With VREFH at 0.55 V the step is
13 % smaller and at 0.35 V 39 % smaller (the VREFH/RT share scales with VREFH): the fine
range's issue has to restore its range.

The units' gate drive changed too: a native follower (XHLP, nfet_03v3_nvt) from VBA, a standing
sink of 3 to 4 uA (XPDN) and a resistor XRF (about 20 kOhm) between the follower's VBT and the
units' gates (VBTU), so that the follower's loop sees only the diode's gates. The eight-deep
diode's channel takes microseconds to answer its gate, so the old follower (lvt, 0.5 uA of
standing current, all 72 units' gates on its output) overshot at start-up and came back in a
slow relaxation: the SAR trimmed on a VBT 90 mV high and the offset row read -1.59 to +1.20 mV
at tt (*Design failures*). Now VBTU is within 1 mV of its level 23 to 25 us after VDD's ramp
(the trim's first decision comes at about 25 us), and the offset row reads -0.099 to
+0.135 mV at tt (cal bench, 20 seeds, schematic, RT at l 41.8).

## 21. Supply rejection: the pair's own well and PB's filter (design review R41 to R44)

The plan's fourth revision asks for the pair in a well of its own, at VDD's level at DC and held
to VSS at AC by about 50 pF, its resistor small enough that the well has reached VDD's level by
`done`. Built: XRW, 200 kOhm of res_high_po from VDD to VW, and XCW, an nfet_01v8 of 6400 um2
from VW to VSS (about 50 pF in inversion, a quarter of the area a MIM would take), a corner near
16 kHz. The resistor is not made small: a switch XSW from VDD to VW, on while CAL is high (from
power-up, when the SAR holds CAL high in reset, to the end of the trim), sets the well's level
before the trim and keeps it there through it; when CAL falls the resistor holds it. The cal
bench prints the well's distance from VDD from `done` to the offset's window (project row
`well_at_done`, at most 10 mV; 0.08 mV at tt on the schematic).

The psrr bench showed a second path larger than the review's R43: the bias block's current moves
about 20 %/V with VDD, and PB, filtered at about 2.8 MHz, passed it to every gate on PB. PB's
resistor went from 9 kOhm to 50 kOhm and a 27 pF MOS capacitor CPC joined PB to VDD (a corner
near 60 kHz with the gates on PB), bridged by a transmission gate while CAL is high so that PB has
settled when the trim starts. A longer time constant is not free: at 200 kOhm OUT's 256-code step
kicks PB through I7's gate-drain capacitance and the kick's slow return failed the settling row
at ss (1799 ns); CPC is there because the drawn PB has about 0.3 pF to nets other than VDD (most
of it inside the kit's M7 cells, 118 fF from I7's gates to its drains), which divides PB's
ripple against VDD: without CPC the drawn core read -37.4 dB at 1 MHz (tt, code 512), with it
-40.7 dB. The bias block
itself was left as it is: its supply sensitivity sets the trim step's change with VDD (7 to 12 %
from 1.62 V to 1.98 V, section 20) and is the drawing issue's to revisit with the bias's
layout, if a cascoded bias finds room at 1.62 V.

What is left at 1 MHz and above is I7: at ss, code 1023 it has 0.32 V across it, its output
conductance over M6's gm is about -41 dB, and its gate-drain capacitance (its gate follows VDD)
sets the peak near 10 MHz. A cascode on I7 has no room there; a longer I7 trades the 1 MHz
figure against the peak (*Design failures*). On the drawn core the row `psrr` holds at tt (codes 0
and 512), at ss (code 0) and at ff, and `psrr_peak` at tt (code 0) and ff (codes 0 and 512); the
rest are open in `signoff/pending` with their best figures.

The noise route of the plan's noise section (more first-stage current) was tried on the schematic
and not adopted: the best attempt read 52.9 nV/rtHz at tt against 57.0, for 30 uA of the supply
row's margin and a new trim unit, Cc and input-stage drawing (*Design failures*).
