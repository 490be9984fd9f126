False operating points in the trim testbench
============================================

Seen
----

Three operating points of the whole regulator, each reported by ngspice as
converged, were not states that the circuit can hold:

* tt, 27 C, 3.3 V, no load, F code -5, Vb code 3: VOUT 1.221 V with a pnp
  emitter current of -0.19 nA, while F codes -7 and -6 gave 1.5194 V and
  1.5238 V.
* tt, 27 C, 3.3 V, no load, all codes 0, in a scratch run with
  ``.option gminsteps=20``: VOUT 1.909 V with an input current of 1.14 uA,
  below the pnp emitter current of 1.77 uA, although the pnp is fed from the
  output alone. The same point without the option gave 1.6067 V.
* tt, 55 C, 3.7 V, no load, F code -1, Vb code 0, inside a ``dc temp`` sweep:
  VOUT 0.479 V with the upper tap at 1.485 V, above the output that feeds the
  divider. Its neighbours at 50 C and 60 C were 1.599 V and 1.597 V, and a
  sweep from 50 C to 60 C alone gave 1.598 V at 55 C.

The first two runs of the testbench stopped on the first point, because its
pnp current was not positive. The third passed every check that the
testbench had then, and gave a drift of 8640 ppm/C for that sweep.

Cause
-----

ngspice reaches every one of these points through gmin stepping from its
junction guesses (a ``dc temp`` sweep falls back to that too, see "Slow and
failing temperature sweeps"). As in "False operating point of the divider",
the behavioural res_xhigh_po bodies can let Newton settle on a solution of the
models that is not a state of the circuit. Which point is hit depends on the
path, so the same point reached another way is sane.

Fix
---

The testbench checks every point against what the circuit allows: all node
voltages between 0 V and VIN, the divider in order (VOUT above the upper tap,
above the lower tap, above the emitter), a positive pnp current below the input
current, a positive divider current below the pnp current, and a divider ratio
within 1% of the other points at the same F code. A point that fails is taken
from a power-up transient at its temperature, read once VOUT has settled, and
a point that fails both ways fails the run.

``noopiter`` and nodesets on the taps, which the codes testbench uses, made it
worse here. In one-point analyses at 3.7 V, no load, F code -1, Vb code 0,
every 5 C from -40 C to 85 C, the deck with both gave two false points (20 C:
VOUT 3.333 V with the upper tap at -19.5 V; 75 C: VOUT 2.357 V with the divider
in order but its ratio 65% off), and the deck without them gave none. A
power-up transient at 20 C settled at VOUT 1.602753 V, which equals the point
the plain deck found to within 1 nV.

Run
---

``signoff sim signoff/mirdo.toml trim --corner tt --samples 0``, schematic,
before the checks were added, and the scratch run with the same deck and
``.option gminsteps=20``.
