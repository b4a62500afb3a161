# Design failures

Each failure met while building llatune, with its cause and its fix. Figures name the bench and
corner that showed them (`signoff sim signoff/llatune.toml BENCH --corner C`).

## Blocks

**Comparator gave no decision at ss.** With a pfet_01v8 input pair at 0.65 V, 1.62 V and -40 C the
pair had about 0.1 V of overdrive; P and N charged too slowly and no decision came in the 50 ns
phase (comparator bench, ss). Fix: a pfet_01v8_lvt pair. The bench now reads all eleven decisions
right at every corner (`q_ok = 1`).

**Bias start-up branch leaked.** A pull-up of four long PMOS in series passed more than the 0.1 uA
budget once the bias ran (the start-up branch's current, startup bench). Fix: ten l = 20 devices
in series (startup bench, tt: 53.5 nA).

**Bias current of the first cut was 23.6 uA, not 10.** RS had been sized with the weak-inversion
relation I = n UT ln(K) / RS, which holds only if the NMOS pair is near weak inversion. Fix:
W/L = 40 on MN1 (and four times that on MN2) and RS retuned (startup bench, tt: 10.7 uA). Open: the spread over corners, 6.7 uA at
ss to 14 uA at ff, is wider than +-20 %; I7 is sized for the low end (see below).

**SAR logic: reset at time 0, array assignment, bench gap.** The first RTL bench drove reset at
time 0, which gives no negedge in a two-state simulator, and used an array assignment that Icarus
rejected; both were faults of the bench, fixed there. A planted fault (the SAR keeping
a bit on the wrong comparator level) then passed the bench: the bench checked only the final code
for values that the wrong logic also reached. Fix: all 64 outcomes from both sides; the fault is
now a [[fault]] entry, caught by the logic row.

**The half-step unit had the wrong sign.** Added to the TP side it moved the trial point up by half
a step, so the SAR ended a whole step low (residual 0.5 to 1.5 steps). Fix: the unit goes to TN
while CAL is high (the logic bench models both signs and names the wrong one).

**Simple-mirror first stage: open-loop gain about 71 dB.** The plan's pair into a simple
nfet_01v8_lvt mirror gave about 71 dB with the 20 kOhm divider on OUT (from the devices' operating
points), short of the 74 dB that the trim needs (design review R1). Fix: a folded cascode (plan
change, Changes to the plan of record); the trim bench reads 111.4 dB at tt, 83.3 dB at ss, 95.9 dB at ff.

**pfet_01v8 current sources had no headroom.** With pfet_01v8 units from PB, VSG was about 1.2 V
at 10 uA (gm/ID tables) and left nothing at 1.62 V. Fix: every PMOS source copies PB's unit on
pfet_01v8_lvt w = 8 l = 2.

**Mz's first cut: Rz about 7.5 kOhm.** Mz was too narrow against its replica, so Rz was far above
the 1.5/gm6 of the plan. Fix: Mz w = 40 l = 0.5 m = 2 against the replica M10 (Rz about 640 Ohm).

**Operating point: the varactor bank's model overflows.** Newton's method on a deck with the
varactor bank joined to OUT sends the model's internal node to hundreds of volts in some
iterations, and `cosh` overflows; ngspice reports an error, which voids a run, and the fallbacks
(gmin stepping, a transient operating point) then either hit the same error or, for an unstable
loop, stop at a snapshot of its oscillation. Seen in the loop bench at ss, code 512, and in the
first trim bench at ss. Fixes: in the AC and DC benches (loop, noise, trim) the bank is coupled to
OUT through 1 F and biased at OUT's nominal level through 1 GOhm, so Newton converges (at ss the
trim bench still needs gmin stepping) and the bank loads OUT as joined from 10 Hz up; the trim
bench sweeps the trim code as one DC sweep (each point from the last) and takes the open-loop gain
at 0.1 Hz with Mz on. The transient benches (step, cal) keep the bank joined and start from their
own operating point with node sets on the bank; signoff notes that the step bench's operating
point comes from ngspice's transient fallback (the bench waits 1 us before its first edge).
With the operating point from Newton instead of the transient fallback, the trim bench's
open-loop gain at tt moved from 97.0 dB to 111.4 dB (ss 80.1 to 83.3, ff 91.9 to 95.9): the
gain at this high-impedance node depends on where the fallback stopped.

**Open-loop gain with NULLEN low, loop closed: a false operating point.** With NULLEN = 0 and the
loop closed the operating point landed on a state with G6 at 0.12 V and OUT at 0.84 V (trim
bench, ss), giving a nonsense gain. The product never enters that state (NULLEN is low only while
CAL opens the loop), and no DC current flows in Mz or X's clamp, so the trim bench measures the
DC gain with Mz on, at 0.1 Hz, below the Miller pole.

## Loop bench, corners (loop bench, codes 0 and 1023)

**XMP1/XMP2 at 13 mV above saturation (tt).** The low-voltage cascode mirror's bottom devices had
VSD = 0.25 V against a VDSAT of about 0.24 V. Raising VSD to 0.33 V (XRBP 50 -> 66 kOhm) then
pushed the mirror's cascode XMP3 into triode at ff (-33 mV): with pfet_01v8_lvt, VSG1 - VSD1 is
smaller than XMP3's VDSAT. Fix: XMP1/XMP2 on pfet_01v8 (VSG about 0.75 V more), which leaves both
saturated: XMP1 >= 99 mV, XMP3 >= 550 mV at every corner.

**M6 at 82 uA at ss, code 1023.** The bias at ss is 6.7 uA, so I7 (40 units) gave 140 uA, of which
the divider took 58 uA. Fix: I7 of 52 units (260 uA at tt): M6 keeps 124 uA at ss, code 1023.
The replica moved with it to 15 uA (M6's density at code 1023, tt). Cost: supply current 434 uA at
tt against the plan's 380 uA budget (the specification allows 500 uA).

**Input pair in triode at ff, code 0 (-16 mV).** With the pair's wells on their sources, VSG at
85 C on the ff corner was too small to hold the tail node above TN + VDSAT at INP = 0.15 V; the
open-loop gain there fell to 64 dB. Fix: the wells on VDD. Body effect lifts S most at INP = 0.15 V
and least at 0.65 V, where the tail needs the room at ss: the pair now has 229 mV at ff, code 0,
and the tail 91 mV at ss, code 1023.

## Trim

**Trim range +-5.56 mV at ss.** The pair's wells on VDD lowered the slope factor and raised gm1, so
the range at ss (-40 C, 1.62 V) fell below +-6 mV. Fix: trim units 10 % wider (w = 0.55): +-6.26 mV
at ss, and the step at ff 0.291 mV, just under 0.3 mV: range and step both follow absolute
temperature (design review R2), so the unit is the largest that keeps the ff step under 0.3 mV.

**The SAR read a stale OUT: 3 of 20 seeds outside +-0.4 mV (cal bench, tt).** Offsets from
-0.63 to 0.21 mV, and 9 of 20 seeds ended on trim code 32. Cause: in trim the open-loop first stage
drives G6 with only gm1 times the residual, about 50 to 200 nA near the threshold, into about 1 pF.
From the rail where the previous trial (or reset) left it, G6 needs 4 us or more to reach M6's
threshold, so the comparator, clocked 3.8 us after the trial bit is set, read OUT before it had
turned (the waveform of seed 13 shows OUT starting to rise just after the decision on bit 5).
Fix: a reset of G6 to the replica level G11 (switch XRG6, driven by a new SAR output ARST) from the
end of each decision to two cycles into the next trial, so that each trial integrates from a few mV
off the trip point. Cal bench, tt, 20 seeds: offsets from -0.112 to 0.110 mV (half a step).

**X ran 0.52 V above G11 at ss (cal bench, 11 of 60 seeds over the 300 mV row).** As OUT slews
about 8 V/us in trim, Cc pushes about 50 uA through X's clamp; the clamp was one nfet_01v8 with
its source at G11 (0.69 V), whose body effect at ss and -40 C left little overdrive. Fix: a
transmission gate, nfet_01v8_lvt and pfet_01v8 (w = 4 each): 72 mV at most at ss.

## Second landing: the specification's first stage, the trim under mismatch, the drawn core

Figures from `signoff sim signoff/llatune.toml BENCH --corner C` runs on the schematic while
designing, unless a run of the drawn core is named.

**The open-loop gain was measured with the common-mode gain in it (design review R9).** The trim
bench took A0 as OUT / (INP - FB) at 0.1 Hz with the loop closed; INP and INN then move together,
so the ratio also counts the first stage's common-mode gain. A third method, the loop opened for
AC at SENSE (SENSE joined to OUT through 1 GH, held at AC ground by 1 F, OUT loaded by a copy of
the divider through 1 F) read 74.0 dB where the closed-loop ratio read 77.0 dB, and the loop bench's
|T| at 10 Hz + 6.02 dB read 74.4 dB (tt, code 512, first cut of the mirror stage). Fix: the trim
bench measures the open loop that way; at tt its a0_mid_db agrees with the loop bench within
0.4 dB. The first landing's 111 dB (folded cascode) came from the same closed-loop ratio.

**Mirror-load first stage, first cut: 72.4 dB at tt, 44.7 deg at ff (trim and loop benches).**
Pair w = 16 l = 4 m = 16 (later l = 6 m = 24), mirror w = 11 l = 4, M6 l = 2: the stage-1 gain was
41 to 43 dB (pair and mirror gds about 1.6 uS each at 30 uA) and M6's output conductance (31 uS)
and the 20 kOhm divider (50 uS) held stage 2 near 31 dB. The pair's 7 pF of gate at INN with the
divider's 5 kOhm put a pole near 4.5 MHz. Fix: CFF raised to four 30 x 30 um units (7 pF, a
compensated divider) and Cc to six units (9 pF): phase margin 60 deg or more at every corner.

**Open-loop gain 72.2 dB at ff once measured correctly.** Attempts, each with the trim bench's
a0_db at tt / ss / ff: mirror l = 6 with M6 w = 27 l = 1.5: 74.4 / 75.4 / 72.7 (phase margin at ff
55.8 deg); M6 in weaker inversion (w = 40 l = 1, m = 12): 74.8 / 75.5 / 73.2; the divider at
2 x 15 kOhm (gdiv 33 uS instead of 50 uS): 76.2 / 76.8 / 74.8. Fix: the last, with the mirror back
at l = 4 (0.3 dB less at ff, 3 deg more phase margin): 76.1 / 76.7 / 74.6 dB. Cost: the divider's
noise at OUT rises from 20 to 24 nV/rtHz (a change to the plan).

**Tail in triode at ss, code 1023 (hr_xmt -10 mV).** At 1.62 V, -40 C and INP = 0.65 V the pair's
source sat at 1.46 V (VSG 0.81 V with its well on VDD), leaving the tail 0.16 V against a VDSAT of
0.17 V. Fix: every PMOS source of PB's family at a quarter of its density (unit w = 32 l = 2 for
5 uA instead of w = 8): the tail has 87 mV at ss, code 1023 (op bench).

**Trim step over 0.3 mV at ff with mismatch, and a step that followed temperature.** With PMOS
units from PB, the step went from 0.26 mV (ss) to 0.35 mV (ff), and the PB family's low density
put the units in moderate inversion (about 4.5 % current mismatch a unit). Fix: units of
nfet_01v8 (3.36 mV.um, the kit's smallest mismatch), each four w = 1 l = 20 in series, sinking
from TP or TN, biased by a local diode of 18 units fed from PB at 1/8 of its unit. The step now
varies only from 0.22 mV (ss) to 0.25 mV (ff); over 20 seeds at each corner the step stays at or
under 0.27 mV, the range at or above 6.40 mV and the trim DNL at or under 0.15 step. A first cut of
two w = 0.5 l = 20 in series read DNL 0.20 step and a step of 0.306 mV at ff (1 of 20 seeds).

**No operating point at ss with the new trim DAC.** Two causes, found in turn: the half-step unit's
dump switch had its gate on CALB, so with CAL low both of its switches were off and its drain
floated; and nfet_01v8 w = 0.42 l = 20 has no bin that ngspice accepts at ss and -40 C (a single
device failed alone). Fix: the dump switch's gate on CAL (on while CAL is low), and w = 0.5 (later
w = 1) units.

**Spot noise at 100 kHz over 50 nV/rtHz at ss (stretch row).** The mirror XM3/XM4 carries 29 % of
the output noise power at ss and 85 C, the divider 23 %, the ladder 31 % (noise bench's block
shares). Three recorded attempts, each at ss / ff: the mirror at l = 6 (lower gm/ID): 50.1 nV/rtHz,
but the pair 42 mV from triode at ff, code 0, and 69.6 dB of open-loop gain at ff; the tail at
70 uA: 49.0 nV/rtHz, but the trim range at ss 5.75 mV (2 of 20 seeds under 6 mV) and the ff
headroom 21 mV; the mirror degenerated by 2 kOhm: 46.8 nV/rtHz, but the pair in triode at ff,
code 0 (-20 mV) and 61.8 dB at ff (1 kOhm: 48.0, with 30 mV of headroom and 68.8 dB at ff). The
mirror's gate voltage is what the pair's headroom at INP = 0.15 V leaves, so its gm/ID cannot
fall. The row stays open; the 15 kOhm divider (above) adds to it.

**An extracted core voids decks whose node sets name the buffer's inner nets.** `.nodeset
v(xdut.xcore.xbuf.s)` is a syntax error to ngspice once the core is extracted (the net is xbuf_s
there), and the cal bench's probes v(xdut.xcore.xbuf.x) and v(xdut.xcore.xbuf.g11) found no vector.
Fix: node sets only on the core's own nets; X and G11 brought out of the buffer as ports, so that
they are nets of the core, labelled in its drawing.

**6 of 60 seeds trimmed wrong on the drawn core: offsets to -2.86 mV at ss.** The first whole
run on the extracted core (`signoff run signoff/llatune.toml`) read offsets of -2.86 to +2.80 mV
on 6 ss seeds, all with trim codes 48 or 15 where the schematic found 24 to 38. The trial at code
48 of seed 5 showed M6's gate drifting at about 10 mV/us, as on an imbalance of under one step:
the trim DAC's units were not yet at their final current. Cause: VBT, the gate of 82 units of
80 um2 (about 50 pF), was charged by the diode's own 0.5 uA; it reached 99 % of its value 36 us
after VDD's ramp at ss (99.9 % at 45 us), while the trim starts 20 us after. Fix: a follower
(XHLP) from the diode's drain drives VBT, with a small standing current (XPDN): VBT within 0.1 %
in 6 us at ss (9 us once XCBA, below, was added) (a power-up transient of the core and bias, schematic); the cal bench at ss, 20
seeds on the schematic: offsets -0.05 to +0.15 mV. The diode's drain now sits a follower's VGS
above VBT, which left XMBT less room at ss and cut the trim range there to 5.5 mV; XMBT at 4.5/32
of PB's unit (from 4/32) gives 6.18 mV at ss and a step of at most 0.283 mV at ff.

**The follower that drives VBT rang: settling 4.3 us at ff, one ff seed at +0.415 mV.** The
second whole run on the drawn core read a 1.6 mV wobble on OUT about 3 us after a step (step
bench, ff, code 767: 3.4 and 4.3 us against 1.5 us) and one offset just outside +-0.4 mV at ff. The
diode's drain VBA and the follower's output VBT made a loop with two slow poles (VBA's high
impedance, VBT's 50 pF): a bench of the trim DAC alone, TN stepped by 0.3 V at ff, showed VBT
swinging from 0.69 to 0.92 V and not settled 20 us later. Fix: a MOS capacitor of about 2 pF
(XCBA, nfet_01v8 w = 15 l = 15) on VBA: the same step moves VBT by 0.4 mV; VBT still settles in
9 us at ss from power-up. Step bench, ff, schematic: 425 to 435 ns; cal bench, ff, 20 seeds,
schematic: offsets -0.07 to +0.19 mV.

## The drawn core

**The generator's MIM arrays joined only along a column.** An nx = 3, ny = 2 array of Cc units
came out as three capacitors (LVS: 6 devices against 3). Fix: Cc, CFF and CPB as single columns
(nx = 1).

**Vias off the grid.** Cut arrays centred on a box whose edges were not on the 5 nm grid gave
0.145 um cuts, which Magic's rule via.1a (0.26 um with enclosure) and KLayout refused. Fix: every
cut's corner snapped before its size is added.

**Latch-up rule LU.3 on 32 um tall PMOS fingers.** The tail, the bias diode and M7 as w = 32
fingers left p-diffusion more than 15 um from an n-tap. Fix: w = 16 fingers (same total W; LVS
merges them) with n-tap bars between the rows. The trim array likewise needed p-tap strips between
every second row.

**FB shorted to IBIAS in the first assembly (LVS).** The met3 runs meant for the gap between the
divider's pads and the MIMs were placed 71 um too high, across the MIM columns. Fix: the gap is
taken from the passives' own y (MIM_Y); DRC and LVS clean.

**The Mz fault stopped reaching the simulation.** The planted fault tied Mz's gate to VSS in the
schematic, but once the core is drawn every bench simulates its extracted netlist. Fix: the fault
is planted in the drawing (the switch MZO's gate on NULLEN), where the phase margin row catches it
(-54 deg at tt).

## The model

**The model sat 0.14 LSB off the transistors at every code (model bench, tt).** The offset taken
from the core's block run was placed at the output level measured there, but in the model that
level drove OUT through the output resistance, which carries the divider's 26 uA: 0.33 V lost,
made up by 35 uV at the input. Fix: the model's `vmid` is the unloaded level, V(OUT) (1 +
rout / Rdiv).

**Then 0.21 LSB off, the other way.** The divider's ratio had been fitted from the slope of OUT
against INP (closed-loop gain 1.999917 at tt), but the slope also holds the offset's change with
the input level; the divider itself is 2.0000 (V(SENSE) / V(FB)). Fix: the ratio from the
operating point, the slope's remainder as an offset that moves with VLAD. dc_error 0.10 LSB at
tt.

**At ff the model missed by 1.12 LSB at code 0 (model_dc 0.5).** At 85 C and 1.98 V the chain's
output bends near 0.3 V: the input-referred error along the INP sweep rises from 0 at 0.4 V to
0.81 mV at 0.15 V, steeply below 0.3 V. Little of it is the finite gain: the loaded open-loop
gain falls from 6366 at INP = 0.4 V to 3285 at 0.15 V (an AC run of the core at ff, trim code
34), which accounts for about 0.07 mV; the rest is the pair's offset moving as its input nears
0.15 V, where the first stage's headroom is least at ff (90 mV, op bench). A straight line can't
follow it. Fix: that error as a fifth-order polynomial in VLAD (largest misfit 25 uV); dc_error
at ff 0.03 LSB (model bench run by hand). The bend is the circuit's own: it shows as the model's
INL at ff, 1.38 LSB on the nominal run, over the stretch row's 1 LSB.

**The whole chain's DC sweep over 1024 codes took 11 minutes (model bench, tt).** 641 of the 1024
points needed gmin stepping on the unmerged extracted core, where the same deck with the cells in
another order needed it twice. Fix: an operating point at each of the 16 codes that the row
judges, on the merged extraction (Changes to the plan of record, section 12).

**The SAR around the model mis-trimmed 137 of 257 cases (model_cal, tt).** In the first model,
ARST only set the target of the open-loop state to zero; the state itself still moved through
the Mz-off pole (3.8 us at tt), so in ARST's 0.3 us it fell by about 8 % and each trial began
where the last one ended, sometimes at the rail. The transistors' ARST switch returns M6's gate
to G11 at once. Fix: while ARST is high the state returns within 1 ns (tarst). Then 0 failures
at every corner, but at ss 94 trims ended one code from an ideal SAR's: in CAL the model's OUT
came out of ARST at about 0.51 V, not VREFH, because its unloaded level drove the divider
through the output resistance. Fix: in CAL the level is V(VREFH) (1 + rout / (r1 + r2)); at ss
then 0 failures and 0 codes apart from the ideal SAR (model_cal bench, ss, run by signoff sim).

**One of 150 model runs lost its trim sweep (model bench, ss sample 43).** ngspice's notes on
stderr ("Starting dynamic gmin stepping") were merged into the same pipe as the printed tables
and broke a table's header line. Fix: the block runs read stdout alone, and the log keeps both.

**The Mz fault stopped reaching the simulation again.** With the project's own extraction named
as the core's netlist, signoff first matches it against the schematic; the fault drawn in the
layout alone no longer matched and the loop bench gave no value, which catches nothing. Fix: the
planted slip is made in the schematic and the drawing alike, as a designer's slip would be, so the
extraction matches and the phase margin row sees Mz off.

**An asynchronous release of rst_n could end the trim on code 0.** Constraining the SAR for the
OpenROAD flow showed that rst_n cleared and released all 32 registers directly: released within
a register's recovery time of a rising edge, the count could step while the trial mask stayed
clear, no trial bit was ever set, and the trim ended on code 0 with done = 1, which a power-on
reset (which knows nothing of the clock) can do. Fix: a two-flop synchroniser on the release; done
rises five cycles after cal instead of seven so that it still comes on edge 256 (logic bench and
reset bench 0 failures under Icarus and Verilator; in the CI run of e2e686b trim_done 256 in all
60 seeded cal runs and the offset within 0.24 mV).

**The first synchroniser never reset the SAR under Verilator (logic bench, LOGIC_VERILATOR=1:
failures 2, reset_failures 4104).** Its first form cleared the state on the falling edge of the
synchroniser's output; in a 2-state simulator that output starts at 0 and never falls, so the
state was never cleared (Icarus, starting from x, saw an edge). Fix: the state clears on rst_n
itself and holds its reset values until the synchroniser lets go; both simulators 0 failures.

## The whole range: crossings of supply, temperature and process

Runs named here are `signoff sim` runs of 2026-12-25 on the schematic core (`--schematic`), from
the project's root, unless an extracted run is named.

**The first `make crossings` (on b6358a8, before this issue's circuit changes) missed 2 of 174
figures, both at ff, 85 C, 1.62 V: headroom 44.2 mV at code 0 (row 50) and open-loop gain
73.7 dB (row 74); the start-up branch drew 94 nA at ff, -40 C, 1.98 V (row 100).** The first two
are R14's, below; the third is met but with 6 % margin: the start-up stack went from ten devices
to twelve (78 nA). After the changes `make crossings` meets 180 of 180 (*llatune at crossed
corners*).

**The pair ran short of room at ff, 85 C, 1.62 V, and OUT bent near 0.3 V (design review R14).**
`signoff sim signoff/llatune.toml cm --schematic --corner ff --at vdd=1.62`: the input-referred
error V(INP) - V(FB) moved 1.91 mV over INP from 0.15 to 0.65 V (0.80 mV at ff, 1.98 V), the op
bench's headroom 44.2 mV on XM2 at code 0. Cause: the mirror's VGS (TP, XM2's drain) stood 80 mV
above M6's VGS (TN, XM1's drain), so XM2 neared triode first and its output conductance grew as
INP fell; the headroom row (VDS - VDSAT) can't see the bend, which starts at about 100 mV of it.
Attempts, each run at ff, 85 C, 1.62 V (cm, trim and loop benches):
1. the mirror widened at l = 4 (8 and 16 fingers a side, from 4): with 8, the change fell to
   0.097 mV but the open-loop gain to 72.9 dB (row 74); with 16 TP fell below TN, XM1 became the
   short side, 0.38 mV and 71.8 dB;
2. the mirror longer (w 11, l 6, 12 fingers, as wide as 1.): the gain rose 0.2 dB only: in weak
   inversion its gds follows the current, not L (2.53 to 2.43 uS); phase margin at ff, code
   1023 fell 4.5 deg;
3. M6 longer at the same W/L (l 1.5 and 2): the gain rose 0.65 and 0.94 dB, but TN rose with
   M6's VGS and the change grew again (0.27, 0.33 mV) until the mirror was widened to meet it.
Fix: the mirror at 12 fingers of w 11 l 4 a side (TP within 10 mV of TN), M6 48 fingers of w 20
l 2, and the divider at 2 x 25 kOhm (its load on M6 was a third of the second stage's
conductance): over the 12 crossings of tt, ss, ff with 1.62 and 1.98 V and -40 and 85 C the change
is at most 0.071 mV (row cm_error, 0.25), the gain at least 74.78 dB (ff, 85 C, 1.62 V), the
headroom at least 96 mV (the tail at ss, -40 C, 1.62 V, code 1023) and M6 at least 140 uA
(`signoff sim signoff/llatune.toml op cm trim startup --schematic --samples 0`). The cost: output
noise 55.2 uVrms at ss, 85 C (51.3 before; row 80) and spot noise at 100 kHz 60.6 nV/rtHz
(53.7 before; the stretch row's 50 was already missed), phase margin 58.4 deg at ff, code 1023
(63.4 before), settling 1202 ns at ss (816 before; row 1500) (`signoff sim signoff/llatune.toml
loop step noise --schematic`).

**The bias ran over 15 uA at ff once loaded by the buffer's own diode (R15).** The startup bench
loaded the bias with a pfet_01v8_lvt of w 8, a quarter of the buffer's XMPB (w 32); with the
buffer itself as the load IBIAS read 15.19 uA at ff and 10.90 uA at tt, 7.44 uA at ss: MN5's drain
(IBIAS, one VSG under VDD) stands far above MN1's (its VGS), and l = 1 lets the current follow.
Fix: the startup bench loads each bias copy with a whole llatune_buffer; RS from l 19.9 to l 22.4:
6.63 uA (ss, -40 C, 1.62 V) to 13.58 uA (ff, 85 C, 1.98 V) over every corner and crossing (row
bias_current, 6 to 15 uA, design review R30).

**The extraction for simulation dropped a fifth of the capacitance (R20).** layout/pex.py
extracted the hierarchy and wrote it flat: the caps between one part's wires and another's or the
top cell's were lost (5754 fF against 7006 fF in Magic's flat extraction). Fix: Magic flattens
the GDS before it extracts; tests/pex_caps.py compares every net's total capacitance with an
unmerged flat extraction of the same GDS (73 nets, 7006.0 fF both on the drawing before this
issue's redraw, 7651.5 fF both on the redrawn core); run with the old order it reports 112 nets
apart and fails.

**LVS found the trim DAC's VDD open after the output row grew (the core redrawn for R14, R23).**
With 48 fingers of M6, M11 in the middle and a dummy at each end, the output stage grew to 183 um;
the trim DAC's VDD wire came down to the right of the end of the input stage's VDD rail, because
the channel's x was taken from the output stage's right edge and never checked against the rail.
Fix: the trim DAC placed above the output stage, so that its wires come down within the rail
(`signoff run signoff/llatune_core.toml --only drc,lvs`: both pass).

**The trim lands up to one code high: offset 0.391 mV at ff, seed 14, against the row's 0.4
(CI run of 611fbc2; 0.240 mV in the CI run of e2e686b).** Over the 20 seeds the offsets after trim
sit mostly on the positive side (mean 0.17 mV at tt, 0.10 at ss, 0.20 at ff, where an exact SAR
would centre them on zero within half a step, 0.14 mV). Cause, read in seed 14's transient: each
trial starts with OUT high (the last trial's level, or the rail after ARST) and open-loop OUT must
fall through VREFH within the trial's 4 us; near balance it falls too slowly (0.825 V and still
falling 0.2 V/us at the last decision), so a bit that should be kept is dropped and the code ends
low. The same bias is in the committed design before this issue (6 seeds at ff on the schematic,
`signoff sim signoff/llatune.toml cal --schematic --corner ff --samples 6`: four of six between
0.13 and 0.19 mV); the larger M6 gate (l 2) makes TN slower and the worst seed worse. Attempts,
each `signoff sim ... cal --schematic` at ff over seeds 1 to 6 (then 20) on copies of the design:
1. M6 back to l 1 (24 fingers), the mirror at 8 fingers a side to meet its VGS, the divider at
   2 x 35 kOhm for the gain: offset at most 0.228 mV over 20 seeds a corner, open-loop gain 74.96
   dB, but settling 1583 ns at ss (row 1500; the divider's slower compensated doublet) and X's
   excursion 292.5 mV at ss (row 300);
2. the same with MF and MD doubled (X's clamp twice as strong): excursion 282.9 mV, settling as 1.;
3. the ARST level moved by the replica's source (XMR 4 and 5 units, from 3): the decisions move
   with it (seed 4 to -0.124 mV, seed 5 to -0.321 mV with 5 units): the trial's outcome depends on
   where OUT starts, not only on the offset.
Kept: the design as signed off (M6 l 2), its offset row met on the project's seeds with 2 % margin
at ff. Other draws of mismatch at ff (`signoff sim signoff/llatune.toml cal --corner ff --seed N`,
20 samples each, 2026-12-25): seed 2 at most 0.392 mV (met); seed 3 at most 0.419 mV, 2 of 20
outside +-0.4 mV (missed). The row is at risk and not mended here: the trial's start level and
speed belong to the trim's rework in the next issue (a trim whose weight follows gm1).

## The trim's trial (design review R32, R36, R37)

Runs named here are `signoff sim signoff/llatune.toml BENCH --schematic` runs of 2026-12-25 and
26 on copies of the buffer, from the project's root; the trial bench is `benches/trial.spice`.

**A transconductor into TN, Miller-compensated through Cc, settled too slowly in three cycles of
ARST.** First cut of the servoed reset: a pfet pair (OUT against VREFH, 40 uA tail) into TN, X
joined to TN while ARST, X's clamp open. Trial bench, tt: all eight decisions right, but after a
dropped bit OUT was still 70 mV above VREFH and TN 6.5 mV off its trip when ARST fell: OUT
slewed at the tail's 4.4 V/us over Cc from the 1.75 V rail. Cause: slew I/Cc and three cycles.
Fix: a 60 uA tail and ARST five cycles long (the SAR's `ARST_END`; the trial keeps 34 cycles).
The same circuit then missed the row `trim_x_excursion`: X, joined to TN at ARST's rise, jumped to
wherever the last trial had left TN (cal bench, ss, 20 seeds: 300.7 mV at most, row 300).

**M6 diode-connected through a stored level shift dragged X by 350 mV.** Second cut: a 3.6 pF
capacitor from TN to a node D that a transmission gate joins to OUT while ARST (M6 a diode
through the shift the capacitor holds between trials), the transconductor trimming the shift to
VREFH, X clamped throughout. Trial bench: every decision right at every crossing tried, OUT
within 0.26 mV of settled at ARST's fall. But the diode brought OUT back from a rail at about
25 V/us, and Cc pulled 200 uA through X's clamp: cal bench, ss, 20 seeds, `trim_x_excursion`
350.3 mV, 15 outside the row's 300; tt nominal 386.8 mV. A wider clamp (transmission gate w 16,
then 8, and the follower MF w 64 or w 16) brought ss to 148 mV (226 mV) but tt to 244 mV (389 mV)
and cost 28 uA of supply at tt (code 341 at 475 uA). Not kept.

**Kept: a two-phase reset.** Phase A, ARST's first 70 ns or so: TN to G11 through XRG6 (w 4)
with X clamped; phase B, the rest of ARST: X joined to TN, its clamp open, the transconductor
(16 units of tail) servoing OUT to VREFH with Cc as its Miller capacitor. X joins TN when TN is
already near G11, and OUT slews at the tail's rate over Cc. Trial bench at all twelve crossings
of supply and temperature: 8 of 8 decisions right, lean at most 0.026 step; cal bench: in the
README's results.

**The trial bench hung at ff, -40 C, 1.98 V.** Its first cut found the balance by open-loop DC
sweeps of the current into TN (gmin stepping over 2,500 times on the schematic, no end), and
coupled the varactor bank to OUT through 1 F for those sweeps; in the transient that 1 F capacitor
held the time step near 0.03 ps once OUT neared its upper rail (case 4 stood at 2.83 us of
4.8 after 20 minutes; `.option method=gear` did not help). Fix: the balance from operating points
with a behavioural source closing the loop from OUT to TN (BSRV, on only for them), and the bank
on OUT as in the cal bench: case 4 in 11 s, every case at ff, -40 C, 1.98 V 8 of 8 right. The
first CI run with the bench (clean clone of f98f9c7) then failed at tt, -40 C, 1.98 V: "out of
range for cosh" in the varactor model, printed while Newton's steps searched the operating points
(ngspice recovered, signoff counts the error). Fix: each case starts from `reset` and the bank's
line is coupled to OUT through 1 nF (a thousand times the bank, no stall) and held at VREFH
through 1 GOhm, so that no operating point evaluates the varactor far from its bias: all twelve
points of the row 8 of 8 with no error (`signoff sim signoff/llatune.toml trial -j 8`, 2 minutes).

**The cosimulation fell out of step once in the cal bench** (`cal --corner ss --samples 8`,
sample 7: "time reversal in Icarus Shim VPI"): ngspice rejected an analog step after Icarus had
run past it, with the faster edges of the new reset. Fix: d_cosim's delay 1 ns in
`benches/cal.spice`, as `benches/model_cal.py` has had (the SAR's outputs are registered; 1 ns is
1 % of the clock).

**The drawing (`layout/lrs.py`).** The MOS capacitor CDL reached VSS only through the substrate
(netgen matched, signoff's LVS named the device): its tap ring is now wired to the VSS column. Two
pin rows of one net overlapped on their bus column and each drew its via2, which merged into one
over-long cut (DRC via2.1a_b): an overlapping row now lands on the first row's via. RDL's folds at
l 16.655 extracted at l 130.69: folds of 16.66 on the generator's grid extract at 130.03.

## The trim's weight on the real bias (design review R12, R26, R33)

**With the bias block making IBIAS the trim rows failed.** The trim bench, biased from the bias
block instead of an ideal 10 uA (R33), read the range at 5.98 mV at ss and the step at 0.303 mV at
ff (20 seeds): the unit copied PB, so the step, 2·I_unit/gm1, followed the bias current while
gm1 follows it sub-linearly, and the small copy XMBT spread it across dies. Fix: the unit's
current set mostly by VREFH over RT and a seventh by PB (*Changes to the plan of record*, section
20), the bias's devices made larger.

**VREFH over RT alone left ss high.** A unit current set by VREFH over RT (no PB share) cancelled
RS's spread, but the step at ss read about 5 % above tt (design runs on the schematic, trim bench):
the pair's gm/ID moves with temperature and VREFH/RT does not. Fix: a seventh of the unit current
from a copy of PB (XBP, XDO, XMX), which moves the other way; ss and ff then read within 0.2 % of
each other and 0.7 % above tt (trim bench, 20 seeds), helped by MC's want of room at ss; with
that mended (below) the share is 19 %.

**MP and MC as pfet_01v8 ran out of room at 1.62 V, -40 C.** MP's gate GP and MC's drain VBA
stand one VGS and one follower VGS above the units' VBT; with regular-threshold pfets the two in
series left MC in triode at ss, and the unit current fell. Fix: pfet_01v8_lvt for MP and MC, and
XHLP as a wide nfet_01v8_lvt (w 20 l 1) so that its VGS is small; since the start-up's fix
(below) XHLP is a native device and MC has about 0.43 V over its VDSAT at ss (op bench).

**XPDN at l 20 stopped the operating point.** The helper's standing sink as a long device (l 20)
left ngspice without an operating point in the trim bench; at w 0.5 l 8 (0.52 uA at tt) it
converged at every corner, and since the start-up's fix (below) it is l 1, 3 to 4 uA.

**Twelve devices in series instead of eight gained nothing in the carry and cost ss 5 %.** With
twelve w 1 l 20 in series a unit's current spread falls from 0.28 % to 0.20 % (30 seeds, one
stack at a fixed gate), but the major carry's error read 1.96 % of a step (sd, 20 seeds, tt)
against 1.93 % with eight, and the mean step at ss fell 5 % (0.2459 mV against 0.2605): VBT
rises by 54 mV and VBA with it, to 1.497 V against 1.424 V (operating point at ss, -40 C, no
mismatch, read with VDD at 1.8 V), which leaves MC about 0.12 V at ss's 1.62 V. Kept at eight.

**The units' gate drive overshot at start-up and the SAR trimmed on it.** With the units' 72
gates (about 90 pF) on the follower XHLP (nfet_01v8_lvt, 0.5 uA of standing current from XPDN
at l 8), the cal bench's offset row read -1.59 to +1.20 mV at tt, 9 of 20 seeds outside 0.4 mV
(schematic, 2026-12-26), while the trim bench (DC) and the trial bench were right. Cause: the
diode of eight-deep stacks answers its gate microseconds late (its long channel fills from MC's
0.39 uA), so at start-up VBA ran up, XHLP drove VBT 0.24 V past its level, and VBT came back only
at XPDN's current, in a relaxation that lasted beyond 100 us (a start-up deck of the trim DAC
with the bias and buffer, tt: 90 mV high when the trim began). Fix: a native follower
(nfet_03v3_nvt w 10 l 0.9, VBA only 0.1 V over VBT), XPDN at l 1 (3 to 4 uA) and a resistor XRF
of about 20 kOhm between VBT and the units' gates, so that the follower's loop sees the diode's
gates alone: VBTU within 1 mV 23 to 25 us after VDD's ramp at tt, ss and ff, and the offset row
-0.099 to +0.135 mV at tt (cal bench, 20 seeds, schematic, RT at l 41.8). The native device
also gave MC its room at ss, which moved the PB share from a seventh to 19 %
(*Changes to the plan of record*, section 20).

**Every DC sweep of the core fell back to gmin stepping, and a planted fault timed out.** With XMX (the
PB share) sinking from Q, the VI loop's node that RT and the follower XMN share, each point of
the trim bench's code sweep failed Newton's method from the last point and needed ngspice's gmin
stepping: 33,000 iterations and 17.8 s for one trim run against 1,800 and 1.9 s before this
issue, and the model bench's 150 runs under the planted fault msb_leg_unit_short did not end
within signoff's 60 minutes (the CI run of 592e510: SIGNOFF FAIL on that fault alone, every row
met, 102 minutes in all). Fix: XMX drains from GP, MP's diode, outside the VI loop; MP
carries the same two currents. A trim run now takes 3.1 s on the extraction (31.9 s before) and
no point needs gmin stepping; the step moved +0.7 %, taken back by RT (l 41.15).

**The model's block run and the drift bench still fell back to gmin stepping, and the same fault
timed out again.** The fix above reached the trim bench, whose nodesets name the bias and the
trim DAC's TP and TN; the core deck of `model/fit.py`, the model bench's whole chain and the
drift bench set OUT and FB alone, and every point of their sweeps still needed gmin stepping (116
fallbacks in the core deck at tt, sample 1, which has 115 DC points). Under CI's load one
model run took about 25 s and one core deck 60 s, and the fault stage runs a fault's samples one
after another: the planted fault msb_leg_unit_short had reached its tenth sample of 150 after
250 s (a CI run of 6ea4b57, stopped there). Fix: the three decks carry the trim bench's
nodesets, and the model bench runs the ladder's runs and OpenVAF's build beside the core deck.
That tt core deck then needed no gmin stepping and took 8.3 s under the same load. The fix is
partial. In the CI run of 31be867 the fault stage took 30 minutes (msb_leg_unit_short about 11 s
a sample), and some runs still fall back:
- at ss, all 51 core decks, about 39 points of each (1,972 fallbacks in all);
- at tt, 3 core decks (6 fallbacks in all), and 3 of the 20 drift runs (384);
- at ff, 2 core decks (240);
- the whole chain's operating points: 8 at ss and 1 at tt.
The nodesets' levels (IBIAS at VDD - 0.78 V, TP and TN at 0.5 V) are tt's. In one ss core deck run
by hand (sample 1), the fallbacks are not in the trim sweep: its operating point converges at IBIAS
0.887 V, TP 0.528 V and TN 0.522 V, and its 64 codes take 100 iterations each, with no fallback. All
39 fall in the input sweep from 0.15 V to 0.65 V, which takes about 26,300 iterations. Their cause
there is not traced. The figures move by the DC solution's tolerance: inl 0.5345 against 0.5375 LSB
on one run by hand (ff, sample 1).

**A clock without breakpoints broke the cosimulation.** The cal bench's 10 MHz pulse drives only
the SAR, but its four breakpoints a period set the time step: 17,566 time points and 88 s for one
run at tt (sample 1). A digital clock (d_osc) took 7,969 points and 47 s with the same offset,
current and code; but d_cosim cannot take back a time step that Icarus has run past, and the
nominal run at tt stopped on "time reversal in Icarus Shim VPI" at 25.15 us, as did a sine
clock into the bridge (the model_cal bench's) at 29.15 us. Kept: the pulse, whose small steps at
each edge keep a rejected step from reaching back past the cosimulator's time.

**The range at tt and the step sit in one narrow window.** The `trim_range_tt` row (8 mV) needs
the mean step at tt at or above 0.254 mV on the lowest die, and the step's 10 % margin needs the
major carry at or under 0.27 mV on the highest die at any corner: a ratio of 1.063, against about
1.07 between the highest carry and the lowest tt step over 40 dies (the carry's error has a sd of
1.5 to 2.7 % of a step, the die's mean step 0.7 to 1.8 %, and ss and ff sit 1.1 to 1.5 % above
tt). Three tries (trim bench, 20 seeds a corner, and `--samples 40` for seeds 21 to 40,
2026-12-26):
1. RT at l 41.6 per segment, a seventh from PB, the lvt follower: tt range 7.690 mV at the
   least (missed), step at most 0.2586 mV.
2. RT at l 39.6: on the project's seeds the tt range reads 8.010 mV at the least and the step
   0.2690 mV at the most (ss), 10.3 % under 0.3 mV; on seeds 21 to 40 the tt range reads 7.960
   mV (missed) and the step 0.2699 mV; the drawn core's extraction, whose devices draw other
   mismatch, read 7.954 mV (2 of 20 under 8).
3. Twelve devices in series (above): no narrower spread in the carry; ss's step 5 % low.
Kept (after the follower's fix): RT at l 40.8 and 19 % from PB, so that the tt range holds with
about 2 % to spare on every draw tried: 8.237 mV at the least on the project's seeds, 8.162 mV
on seeds 21 to 40, 8.142 mV on the extraction's draw (l 41.4 had read 7.980 mV there, 1 of 20
under 8). The step reads at most 0.2790 mV (7.0 % under 0.3 mV), 0.2823 mV and 0.2814 mV on the
same draws. With XMX moved to GP (below) RT is at l 41.15: on the extraction 8.135 mV and
0.2802 mV (6.6 %). The row `trim_step` (0.3 mV) holds; the issue's 10 % margin does not. At the
crossings with the lowest supply the carry reads up to 0.2993 mV (ff, 85 C, 1.62 V, res low)
and 0.2969 mV (ss, -40 C, 1.62 V, res low) over the project's 20 seeds, and 0.2997 mV at the
first over seeds 1 to 40 (`signoff sim signoff/crossings.toml trim --corner ff_hot_low --samples
40 --at vdd=1.62 --at temp=85`, commit 4fe5de7, 2026-12-26): within 0.3 mV by 0.1 %, because
the step falls 7 to 12 % from 1.62 V to 1.98 V with the bias current (*Changes to the plan of record*,
section 20).

## Supply rejection and noise (design review R38, R39, R41 to R44)

Figures here are from `signoff sim signoff/llatune.toml psrr --schematic` (and `noise`, `op`) on
2026-12-26, on commit 4b28882's circuit or on copies of its run folders with one change each; the
drawn core's figures are in the README.

**The filtered well alone misses the psrr row.** With the pair in its own well (200 kOhm, 50 pF)
and nothing else, VDD reached OUT at -56.2 dB at 100 kHz but -38.3 dB at 1 MHz (tt, code 512).
With the well ideal (1 F) it was still -39.4 dB: PB moved against VDD by -34.6 dB at 1 MHz
because the bias block's current moves about 20 %/V with VDD (9.34 uA at 1.6 V, 10.11 uA at
2.0 V; -14.5 dB of 10 uA per volt at 10 kHz, -6 dB at 1 MHz), and PB's old filter (9 kOhm, a
corner near 2.8 MHz) passed it. Tried: an ideal 10 uA bias, -46.6 dB (so the bias is the main
part); a cascode on the bias block's output, -39.6 dB (no help: the current itself moves); PB's
resistor at 90 kOhm, -44.4 dB; at 200 kOhm, -45.1 dB; at 200 kOhm with 7 pF more from PB to VDD,
-45.4 dB. The filter is bridged by a transmission gate while CAL is high so that PB has settled
when the trim starts. The well's resistor likewise: the well is tied to VDD by a switch while CAL
is high, so its 200 kOhm needs no short time constant.

**PB's filter at 200 kOhm failed the settling row.** The step bench at ss (schematic) read 1799 ns
at code 767 (row 1500 ns; 1226 ns with 9 kOhm): OUT's step kicks PB through I7's gate-drain
capacitance and PB returns with the filter's time constant. With 7 pF and 21 pF more on PB it
read 2837 and 4843 ns: the return, not the kick's size, sets it. At 150, 120, 80 and 40 kOhm it read
1217, 1250, 1248 and 1229 ns. Fix: the time constant held near 2.7 us (100 kOhm, then 50 kOhm
with CPC).

**The drawn PB lost 8 dB of the filter.** On the extraction (RPB 100 kOhm, no CPC) VDD reached
OUT at -37.4 dB at 1 MHz (tt, code 512) against -45.1 dB on the schematic. PB moved against VDD by
-33.6 dB at 1 MHz against -46.4 dB: PB's 0.36 pF of wiring and cell capacitance to nets other than
VDD (162 fF to OUT, of which 118 fF are inside the kit's M7 cells, 64 fF to VSS, 80 fF to inner
nets) divides its ripple against its 27 pF to VDD. Removing those capacitors from a copy of the
extraction gave -44.7 dB. Fix: CPC, 27 pF of pfet_01v8_lvt from PB to VDD, with RPB at 50 kOhm so
that the time constant stays near 2.7 us, and PB's tracks drawn between VDD wires: -40.7 dB at
tt, code 512 (`signoff sim signoff/llatune.toml psrr --corner tt`, commit 402f0d2). The cell
capacitance to OUT stays.

**What is left at ss, code 1023, is I7 itself.** With the well and PB both held (the bench's
third sweep) the gain at ss, code 1023 is -43.5 dB at 1 MHz and -31.3 dB at 10 MHz. At that point
I7 has 0.32 V across it (OUT = 1.3 V, VDD = 1.62 V): its output conductance is 30 uS and M6's gm
3.4 mS, and gds7/gm6 is -41 dB; a current source of 30 uS alone from VDD into OUT reproduces -42.6
dB at 1 MHz, and with 0.5 pF from VDD to OUT (I7's gate-drain capacitance, its gate on PB, which
follows VDD) the peak at 10 MHz. Tried: I7 at l 3 (w 48), -42.9 dB at 1 MHz but the peak -29.8
dB (missed); at l 4 (w 64), -43.9 and -28.7 dB; I7 degenerated by 300, 600 and 1200 Ohm, -41.3,
-40.6 and -38.3 dB (less current, so less gm6); PB's resistor at 1 MOhm, -40.2 dB (PB's small
remainder partly cancels I7's path); the well's resistor at 1 MOhm, -41.2 dB at 1 MHz (-61.0 at
100 kHz). A cascode on I7 has no room at 1.62 V with OUT at 1.3 V (0.32 V for two devices). Kept:
I7 as it was; the schematic reads -40.5 dB and a peak of -30.2 dB there, and the drawn core
-36.2 dB and -25.3 dB (its junctions and I7's cell capacitance add to the path): `psrr` and
`psrr_peak` stay open at ss and at code 1023, in `signoff/pending` with their figures.

**A shunt to ground did not cure the core deck's gmin stepping.** The model bench's core deck
(model/fit.py) falls back to gmin stepping at most points of its INP sweep on the extraction (39
of 51 at ss in the CI run of 9090485; the schematic core 9, the extraction without junction areas
7), and the fault `msb_leg_unit_short` runs it 150 times one after another (32 minutes in that
CI run, which took 60 minutes in all on this machine). `.options rshunt=1e15` cut the nominal ss deck from
39 fallbacks to 7 (25 s to 14 s) but took a mismatch sample from 8 to 120 (11 s to 33 s): not kept.

**noise_100k: three attempts, not adopted.** The noise bench's shares at 100 kHz (tt, 85 C,
schematic): mirror 31 %, divider 32 %, ladder 25 %, pair and tail 11 %, the trim DAC 0.4 %, the
well's filter and PB's filter under 0.1 %; 57.0 nV/rtHz. The ladder and the divider, held by R38
and R39, alone give 43 nV/rtHz. On copies of the noise run: (1) the first stage at 1.5 times its
current (tail and mirror 18 units): 55.2 nV/rtHz, for about 30 uA of the 47 uA left under the
supply row at code 341; (2) at twice its current: 54.2 nV/rtHz, over the supply row; (3) the
mirror in stronger inversion (l 8: 55.5; l 12: 54.4 nV/rtHz), which takes XM2's room at INP =
0.15 V (ff, 85 C, 1.62 V, code 0) from 146 mV to 97 mV (l 8) and 60 mV (l 12); with (1), 53.8
(l 8) and 52.9 nV/rtHz (l 12). None reaches 50 nV/rtHz; each would need the trim DAC's unit, Cc
and the input stage's drawing done again (gm1 sets the trim step and the loop's crossing). The
first stage was left as it is; the row stays missed, with its figure in the README.

## Stretch rows missed

**The trimmed offset moves with temperature (stretch row drift, 0.4 mV).** A die trimmed at one
end of -40 C to 85 C and read at the other (drift bench, 20 seeds at tt) moves by up to 0.50 mV
on the merged extraction (`signoff run signoff/llatune.toml` of 2026-12-25 12:37 UTC on this
machine, 3 of 20 seeds over 0.4 mV; 0.71 mV on the unmerged extraction in the CI run of
f71d5dc). The trim DAC's nfet_01v8 units and the offset they cancel (the pair's and the mirror's
mismatch) follow temperature differently; no attempt to match them was made. The row gates
nothing; the datasheet gives the figure. With this issue's first stage the same bench reads at most
0.345 mV (CI run of 611fbc2, 20 seeds at tt): met, with nothing done to the trim itself.
