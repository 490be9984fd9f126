Slow and failing temperature sweeps
===================================

Seen
----

In the trim testbench at tt, each operating point of the whole regulator
needs gmin stepping. Within a ``dc temp`` sweep ngspice first tries to continue
from the previous temperature, and this fails at most points, even with steps
of 0.05 C or 1000 iterations, so every point costs about as much as a fresh
operating point: 1 s to 10 s, or roughly 2000 Newton iterations of 2 ms on the
1422 equations of the netlist. A 26-point sweep took 150 s to 225 s, and a run
at one corner about 13 minutes.

At 3.7 V, no load, 25 C, with F code 11 and Vb code 3, dynamic and true gmin
stepping and source stepping all failed, ngspice's transient start stopped with
"timestep too small", and the sweep was aborted.

Cause
-----

Not isolated. The bias generator alone shows the same behaviour: 18 of the 26
points of a sweep from -40 C to 85 C restart with gmin stepping, whatever the
values of ``reltol``, ``abstol``, ``vntol`` or ``itl2``, while single kit
devices continue in about 6 iterations a point. Taking out its start-up
devices (``XMS``, ``XMRA``, ``XMRB``, ``XCS``), ``RZ`` or all but one device
of the M30 stack left it unchanged. Without the start-up devices the -40 C
point settled in the zero-current state (VB at 1.3 mV), which shows that this
state is also a solution of the DC equations.

Fix
---

None in the circuit yet. The testbench analyses each temperature as a sweep
of one point of its own. At tt such a point took a median of 1.6 s against
about 5 s within a longer sweep, and a run 4.3 minutes against 9. A point that fails is taken from a power-up transient, as described
in "False operating points in the trim testbench". ``noopiter`` cut the first
point at 27 C from 4.5 s to 1.0 s but gave false points, so it is not used.
Fewer res_xhigh_po units in the divider (106 now) would shorten every
iteration: the matrix load takes about 90% of the analysis time, and the
divider alone needs as long a load per iteration (1.5 ms) as the whole
regulator (1.3 ms).

Run
---

``signoff sim signoff/mirdo.toml trim --corner tt --samples 0``, schematic,
and scratch decks of the same netlist and of the bias generator alone with
signoff's ngspice start-up lines.
