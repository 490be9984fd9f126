Bias restart that fired near the cell's own current
===================================================

Seen
----

The first level-sensitive start-up compared a PB unit (W = 1 um, L = 20 um)
with two VB units (W = 1 um, L = 8 um) at node S. On its own at sf, -40 C, a
0 to 3.7 V input step in 100 ns drove the VB unit to 728 nA, let it fall to
4 nA, fired again to 223 nA and then to 164 nA, and the unit was within 2% of
its final value only 81 us after the step. With MS halved to limit the
overshoot, the regulator's start-up row rose from 80.0 us to 95.4 us at fs,
85 C, 100 uA, against a limit of 100 us.

Cause
-----

A VB unit's current grows about 16 times faster than VB, and VB grows in
proportion to the cell's current, so two VB units against a PB unit cross
when the cell runs about 7% below its nominal current. Every undershoot after
a kick therefore looked like a dead cell, and each new kick overshot again.
Halving MS slowed the bias generator enough that the regulator's loop came
up later.

Fix
---

The sense device MD is one short NMOS (W = 10 um, L = 1 um), which sinks
microamperes at the nominal VB, against a half PB unit (W = 0.5 um,
L = 10 um). S now rises only below roughly half the nominal current, after a
real collapse. MS keeps its full size (W = 1 um, L = 20 um), and the
start-up row is back to 80.6 us at fs, 85 C, 100 uA.

Run
---

Cell transients at sf, -40 C, 3.7 V from a scratch deck with the loads of
``bias_startup``, on the schematic netlist, and ``signoff sim
signoff/mirdo.toml startup --corner tt,fs`` with each start-up variant.
