False solution with a tap above the output
==========================================

Seen
----

The startup bench at fs, -40 C, 100 uA, F code 1, with an eight-unit
start-up pull-down, printed ``settle_us = 67.947``, ``vout_peak = 1.36479``
and ``vout_final = 0.571361``, and the startup row counted it as met. VOUT
had risen to 1.36 V at 50 us, then fell to 0.57 V within 10 us and stayed
there, while TAPL jumped to 1.76 V and settled at 1.33 V, 0.76 V above the
output at the top of the divider. The same deck with 0.2 us steps regulated
at 1.579 V.

Cause
-----

The false solutions of the divider's behavioural res_xhigh_po bodies
described in "False solutions in power-up transients", this time with a tap
above the divider's own top rather than above the input. The power-up
benches compare VOUT and the upper tap with VIN only, and the startup bench
measures settling to whatever level the run ends at, so a run stuck at
0.57 V passes.

Fix
---

Every power-up bench (startup, line_step, load_release, dropout, psr,
codes, quiescent and bias_restart) now also reads the divider's order at
the last point of its run. Where VOUT is not above the upper tap, or the
upper tap not above the lower one, the run is taken again with 0.2 us steps,
and ``benches/lib/divider_order.ctl`` fails it if the order is still broken
(tested in ``tests/measure.test`` on a lower tap left 0.76 V above the
output, on taps that cross at the last point only, and on a missing tap). The
startup bench also fails a run that ends more than 0.15 V from 1.6 V, as
``bias_restart`` does. With the twelve-unit pull-down the point above
regulates on its first run (``vout_final`` 1.5786 V).

Run
---

After the fix, ``signoff sim signoff/mirdo.toml startup --corner sf -j 2``
(schematic, extracted amplifier and divider): worst settle 76.85 us, every
run in order and ending between 1.58 V and 1.60 V.

``signoff sim signoff/mirdo.toml startup --corner fs -j 2`` on the schematic
with the eight-unit pull-down, and a scratch copy of its deck with more
nodes saved, at 0.5 us and at 0.2 us steps.
