Output peak on a fast power-up and on the return from a dip
===========================================================

Seen
----

In ``bias_restart`` at 10 uA, VOUT followed a 0 to 3.3 V or 0 to 3.7 V input
step in 100 ns up to 3.30 V to 3.74 V (tt and ff, -40 C to 85 C), about a
microsecond after the step, and came back to 1.6 V within 45 us. On the
return from a 1.0 V dip the output rose to 2.03 V to 2.30 V at tt and ff. At
ss, sf and fs the input is 1.9 V, and the highest output over the run is
1.89 V. The row bias_restart.vout_peak (1.95 V) is missed at 6 of its 15
points.

With the bias generator before the level-sensitive start-up, the same bench
read 3.33 V (tt, 27 C) and 3.70 V (ff, 85 C) on the step, and 1.84 V and
1.95 V on the dip.

Cause
-----

On the step, the pass device's gate starts at ground and nothing pulls it to
the input until the bias generator, the amplifier and the driver are up,
which takes tens of microseconds. The output charges through the fully
conducting pass device within a microsecond. No start-up inside
``mirdo_bias`` can act that fast.

On the dip, the generator now restarts while the input is still rising from
1.0 V. The amplifier sees an output far below 1.6 V, its output ``A`` rises
and the driver pulls the gate down, and the loop cannot follow the input for
the rest of its rise. The older start-up came back only after the input had
settled, because its edge kick did not fire on that return.

Fix
---

Not fixed. The step needs the pass gate held at the input while the bias
generator is off, in ``mirdo_driver`` or ``mirdo_pass``; the dip may need the
same, or a slower approach of the loop out of dropout. The row is in the
pending list.

Run
---

``signoff sim signoff/mirdo.toml bias_restart`` on the schematic, and the
same bench with the older ``mirdo_bias`` netlist at tt and ff.
