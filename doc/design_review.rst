Second review of the plan: cases that held
============================================

Cases found by reading the plan and the specification in a second review, each checked here by the
shortest run that shows it, and kept as a row or a test of the project.

1. A trim that starts before the bias runs
------------------------------------------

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
  are valid. It is written in the header of ``rtl/llatune_cal.sv`` and in the README, and it goes
  into the datasheet;
- the cal bench ramps VDD and the references from 0 in 1 us and releases ``rst_n`` at exactly that
  minimum (20 us after VDD reaches 1.62 V, or its final value when lower); it prints
  ``release_us``, ``done_us`` and ``done_cycle``, and the offset row (20 seeds at every corner)
  is judged on these runs;
- the project row ``release_wait`` (``cal.wait_us`` at most 20) keeps the bench at that minimum, so
  the offset row is judged where the rule is tightest; ``trim_done`` (``cal.done_cycle`` at most
  256) holds the timing.

The start-up bench gives the bias within 10 % of its final current 2.6 us (tt) to 3.7 us (ss)
after VDD reaches 1.62 V, inside the 20 us.

2. LD after ``done`` without the start-up clock
-----------------------------------------------

The plan wrote "``done = 1`` with ``ld = d`` by cycle 256", which an RTL designer may read as a
register clocked by ``clk``, or as a single load. A user of a low-noise VCO will stop the 10 MHz
start-up clock once ``done`` is 1; with a registered ``ld`` the DAC then stops following ``d``.
No locked row would notice: the settling bench drives the analog top's LD pins directly, and the
cal runs hold ``d`` fixed.

What stands now:

- ``ld = done ? d : 512`` is combinational in ``rtl/llatune_cal.sv``, and the header says that the
  clock may stop after ``done``; the README says so, and the datasheet will (pending);
- the logic bench stops ``clk`` after ``done``, changes ``d`` seven times and checks ``ld`` after
  each change, checks that the state holds with the clock stopped, and that a reset without a clock
  returns the logic to the trim state; its ``failures`` count is the project row ``logic``;
- a planted fault, ``tests/faults/ld_registered.patch``, makes ``ld`` a register clocked by
  ``clk``: the logic bench then reports 7 failures (LD stuck at its last value with the clock
  stopped), and the configuration lists it as a fault that the ``logic`` row must catch.
