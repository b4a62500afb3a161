# Changes to the plan of record

Where a simulation showed the plan of record (the architecture document) wrong, the design moved
and the change is listed here with the run that showed it. No limit of the specification moved.

## 1. First stage: folded cascode instead of a simple mirror

Plan: a pfet_01v8_lvt pair into a simple nfet_01v8_lvt mirror, whose drains are TP and TN.
Found: about 71 dB of open-loop gain with the 20 kOhm divider on OUT, short of the 74 dB that the
trim needs (design review R1); see the failures note.
Now: the pfet_01v8_lvt pair (w = 20, l = 1, m = 8 per side, W.L = 160 um2, above the 120 um2 of the
budget and L above 0.35 um) folds into nfet_01v8 current sinks with nfet_01v8_lvt cascodes and a
low-voltage cascode mirror (pfet_01v8 bottom, pfet_01v8_lvt cascodes). TP and TN are the folding
nodes, so the trim DAC still steers into TP and TN as the plan has it. Trim bench: 111.4 / 83.3 /
95.9 dB at tt / ss / ff. The specification's wording of "an nfet_01v8_lvt mirror load" now
describes the cascodes of the fold, not a mirror; the pair stays saturated from 0.15 V to 0.65 V
(loop bench headroom at codes 0 and 1023 at every corner).

## 2. Input pair wells on VDD

Plan: the well tie "chosen for" the pair's saturation at INP = 0.15 V. With the wells on the
sources the pair was in triode at ff, code 0; on VDD, body effect raises VSG most where it is
needed (loop bench: 229 mV above saturation at ff, code 0; the tail 91 mV at ss, code 1023).

## 3. I7 of 260 uA and the replica at 15 uA

Plan: I7 about 200 uA, replica 10 uA, supply budget 380 uA. With the bias at 6.7 uA at ss, 200 uA
nominal left M6 82 uA at code 1023 (loop bench, ss), against the plan's own 110 uA. Now 52 units
(260 uA at tt, 182 uA at ss), and the replica at M6's density at code 1023 at tt (15 uA). Supply
current after trim: 434 uA at tt (cal bench, code 512), above the plan's 380 uA budget and under
the specification's 500 uA.

## 4. A reset of G6 during trim (new port ARST)

Plan: the SAR sets a trial bit and clocks the comparator 38 cycles later, with the first stage
integrating freely. Found: the first stage's imbalance near the threshold (50 to 200 nA) needs more
than the bit's 4 us to bring G6 from a rail to M6's threshold; 3 of 20 seeds ended outside
+-0.4 mV (cal bench, tt). Now `llatune_cal` has an output `arst`, high in reset and from the cycle
after each comparator decision to two cycles into the next trial (edges 40i+40 to 40i+43, i < 5),
never at a decision and never after the last bit. In `llatune_buffer` it closes a switch from G6 to
G11, the replica's copy of M6's gate voltage. Ports: `llatune_buffer` and `llatune_core` end in
`... CAL NULLEN ARST`; the top `llatune` has `... CAL NULLEN ARST CMPCLK CMPOUT`; the cosimulation
wrapper's output vector is {done, cmpclk, arst, nullen, cal, trim[5:0], ld[9:0]}. Cal bench, tt,
20 seeds: offsets within +-0.112 mV.

## 5. The top is a signoff cell

Plan: `llatune` (top, not a signoff cell). The benches instantiate the top by name, and signoff
supplies a deck's cells only when they are cells of its configuration; so `llatune` is listed as
a cell whose stand-in bench is `loop`, and `llatune_buffer` and `llatune_trimdac` are cells too so
that `llatune_core` can be built from them.

## 6. Reset rule for rst_n

Plan: no minimum time for `rst_n` low after power-up. Rule now (second review, case 1): `rst_n`
stays low until at least 20 us after VDD reaches 1.62 V and the references are valid. The cal bench
releases it at exactly that minimum after a 1 us ramp; the RTL header and the README state it.
