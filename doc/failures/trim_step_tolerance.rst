Trim steps blurred by the simulator tolerance
=============================================

Seen
----

The divider alone was stepped through its 32 codes with ``.nodeset`` on the
taps and ngspice's default ``reltol`` of 1e-3. The smallest and largest steps
read 0.42% and 0.55% at sf, -40 C, and 0.44% to 0.53% at tt, -40 C. The same
runs with ``.option noopiter`` instead, or with ``reltol=1e-6``, read 0.490%
to 0.509%, and their 31 steps follow the regular pattern of the segments.

Cause
-----

One step moves the tap span by about 0.8 mV out of 0.16 V. With
``reltol=1e-3`` Newton's iteration may stop up to about 1.5 mV from the exact
solution at the taps, so where it stops depends on its starting point and the
step read from node voltages carries an error of the same size as the step.

Fix
---

The ``codes`` testbench sets ``reltol=1e-6``. A figure that differences two
node voltages of nearly equal value needs a tolerance well under its own
resolution.

Run
---

Scratch testbench of the divider alone, schematic netlist, sf and tt models at
-40 C, ngspice 45 in batch mode with signoff's start-up lines, once with the
default tolerance and once with ``reltol=1e-6``.
