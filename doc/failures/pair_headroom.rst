Pair out of saturation at sf, -40 C, 1.9 V
==========================================

Seen
----

With PMOS loads of W 10 um and L 20 um, VOUT went to 1.69 V at sf, -40 C,
1.9 V, while every other point of the sweep regulated near 1.57 V.

Cause
-----

A long PMOS diode at 100 nA needs a VSG near 1.29 V at sf, -40 C, which left
the pair's drains at 0.61 V with its sources at 0.42 V. The single unit M1,
at a high inversion level, left saturation. This is the case raised against
the plan's headroom budget.

Fix
---

The loads are wide and short (W 20 um, L 4 um) and run in weak inversion. At
sf, -40 C, 1.9 V and 100 uA the pair now has 384 mV across it and the tail
340 mV, and the dropout bench holds both above 150 mV with rows of their own.
The mirror poles moved down, which the phase margin of 78 deg or more allows.

Run
---

``signoff sim signoff/mirdo.toml dropout --corner sf`` (tail_vds_mv,
pair_vds_mv).
