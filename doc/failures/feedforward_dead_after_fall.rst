Feed-forward dead after an input fall
=====================================

Seen
----

VIN stepped from 3.7 V to 1.9 V and back at 0.33 V/us in regulation. On the
return VOUT peaked at 2.31 V at no load and 2.15 V at 100 uA (tt, 27 C). A fast
fall (0.1 us) at 100 uA also let VOUT collapse to 0.05 V, where it stayed for
several microseconds.

Cause
-----

The feed-forward mirror idles at zero current. The fall drove its node F to
-0.3 V, held there by the junction, so VIN had to rise by more than 1 V before
the mirror conducted again. Meanwhile the loop worked alone. Nothing pulled
the gate down with a falling input either, so the pass device turned off.

Fix
---

An NMOS follower (MCL) holds F near its idle level while VIN falls. Its gate
is a two-diode reference on a PB unit, so its idle current through the
feed-forward diode is about 1 nA by translinear ratio. The follower's current,
which equals Cff dVIN/dt on a falling input, is mirrored into node A and pulls
the gate down with VIN. A PB unit on each mirror diode (PF and PD) soaks up up
to 20 nA, so the idle current reaches neither the gate nor node A at any
corner or temperature. The line_step bench now holds the peak under 1.95 V.

A first clamp took its gate from TAPL. At ff, 85 C its idle current grew with
VOUT through the falling-input path, a positive feedback that latched VOUT at
3.28 V. The reference stack has no path from VOUT.

Run
---

Scratch line-step decks of the core, then
``signoff sim signoff/mirdo.toml line_step --corner tt``.
