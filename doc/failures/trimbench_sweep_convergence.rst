Slow and failing temperature sweeps
===================================

Seen
----

In the trim testbench at tt, each operating point of the whole regulator
needed gmin stepping. Within a ``dc temp`` sweep every point cost about as
much as a fresh operating point: 1 s to 10 s, or roughly 2000 Newton
iterations of 2 ms on the 1422 equations of the netlist. A 26-point sweep took
150 s to 225 s, and a run at one corner about 13 minutes. Steps of 0.05 C and
1000 iterations changed nothing.

At 3.7 V, no load, 25 C, with F code 11 and Vb code 3, dynamic and true gmin
stepping and source stepping all failed, ngspice's transient start stopped with
"timestep too small", and the sweep was aborted.

Cause
-----

signoff's ngspice start-up file sets ``ngbehavior=hsa``. In this HSPICE
compatibility mode ngspice-45 does not continue a dc sweep from the previous
point: it runs the full operating point (junction guesses, then gmin and
source stepping) at every point. One scratch deck of the regulator at tt,
3.7 V, no load, F code -1, Vb code 0, swept from -40 C to 85 C in 5 C steps,
needed gmin stepping at 26 of 26 points and 212 s with the mode, and at 3 of
26 points and 25 s without it. Its 55 C point with the mode was the false
point of 0.479 V described in "False operating points in the trim
testbench". The mode also changes how the kit's models are read (VOUT came out
0.22 mV lower without it), so the testbench keeps it.

Fix
---

Every operating point after the first starts from nodesets on every node,
placed at a solution already found nearby, so Newton needs about a dozen
iterations. ``.nodeset`` lines take a parameter each, and the testbench moves
them by ``alterparam`` and ``reset`` before each analysis. A ``dc temp``
analysis of several points starts each point from the same nodesets, which
reach points up to 58 C above them but only about 30 C below (at tt, 3.7 V,
42 C below needed gmin stepping, at sf 35 C below). Two kinds of state change
defeat nodesets: the trim pins and their buffers after a code change (they
are left without nodesets), and a load step from no load to 100 uA at 1.9 V
(the loaded points are reached from no load at 3.7 V instead). The run at tt
fell from 13.5 to about 1 CPU-minute with the same figures; the trim bench
document gives the runs.

Run
---

``signoff sim signoff/mirdo.toml trim --corner tt --samples 0``, schematic.
The sweeps with and without the compatibility mode are scratch decks of that
run's deck, run by ``ngspice -b`` with and without signoff's start-up file.
