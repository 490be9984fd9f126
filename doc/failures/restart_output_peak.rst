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

MH, a PMOS (W = 2 um, L = 1 um) from ``VIN`` to the pass gate in
``mirdo_driver``, has its gate on ``XN``, the bias generator's start-up node,
which ``mirdo_bias`` now brings out. ``XN`` is low while the generator is off
or restarting and at ``VIN`` once it runs, so the pass device is held off
until then and MH draws nothing in regulation. On the step the output now
stays near 0 V until the generator runs and starts from below. During the
1.0 V dip the current sense pulls ``XN`` low, the output falls with the
load, and the return is a fresh start-up.

The hold made the start-up slow with the two-unit start-up pull-down (see the
failure note on the slow start-up behind the pass-gate hold), which is now
twelve VB units. The highest output over ``bias_restart`` is 1.853 V (ff,
-20 C, on the dip's return) and the longest settling 61.7 us (sf, 85 C, the
step). On the ff return the generator restarts while the input is still
rising, and its overshoot of ``VB`` makes the pull-down sink about 3 uA just
as the hold releases, which accounts for the remaining 250 mV. With eight
units that return peaked at 1.78 V, but the start-up row then read 93.9 us at
sf, 85 C, 100 uA.

Run
---

``signoff sim signoff/mirdo.toml bias_restart`` on the schematic, and the
same bench with the older ``mirdo_bias`` netlist at tt and ff. After the fix,
``signoff sim signoff/mirdo.toml bias_restart --corner CORNER -j 2`` at each
of the five corners, on the schematic.
