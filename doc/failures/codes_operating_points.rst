Trim-code steps by operating points
===================================

Seen
----

The codes bench, stepping the 32 F codes by alterparam and ``op``, produced
the right F values but its log held ngspice errors ("out of range for ^") from
the divider's resistors during gmin stepping, so the run was void.

Cause
-----

Each operating point of the whole regulator starts the bias generator and
the divider from guesses. Newton's first steps throw the res_xhigh_po bodies
far out before gmin stepping recovers.

Fix
---

The bench runs one transient: the regulator powers up, then the trim pins
count through the codes from -16 to 15, 40 us a code, and F is read from the
node voltages near the end of each hold.

Run
---

``signoff sim signoff/mirdo.toml codes --corner sf``.
