False solutions in power-up transients
======================================

Seen
----

At fs, 27 C the dropout bench read VOUT = 3.29 V at the hold point, with
TAPL at -7 V at t = 0. After that was fixed, sf, 85 C gave VOUT = 3.97 V with
VIN at 3.3 V and TAPU at 4.0 V, 1.9 V above the divider's top.

Cause
-----

The res_xhigh_po body is a behavioural resistor whose resistance falls with
the voltage across it, so its current is not monotonic in voltage and the
divider has solutions that are not states of the circuit. The first case was
the transient's initial operating point at VIN = 0 V. The second was a Newton
step across a long time step (ngspice's default largest step is a fiftieth of
the run, 44 us in the 2.2 ms dropout run) that landed on such a solution.

Fix
---

Every bench that powers the regulator up from 0 V starts its transient with
``uic``, from all nodes at 0 V, the physical state before power-up, and limits
the time step to 0.5 us. Shorter steps alone did not cure it: the whole CI run
still met one such solution at tt, 85 C (dropout) and one at ff, -40 C (loop).
A bench whose output ends above its input by more than 0.1 V therefore runs
the transient again with 0.2 us steps, and ``benches/settled.tcl`` tries
0.5 us, 0.2 us and 0.1 us. Each bench then holds VOUT below VIN + 0.1 V over
the run it keeps (``benches/lib/sane.ctl``) and fails otherwise, so no figure
comes from a false solution.

Run
---

``signoff sim signoff/mirdo.toml dropout --corner fs`` and ``--corner sf``.
