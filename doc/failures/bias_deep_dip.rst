Bias generator slow to restart after a deep input dip
=====================================================

Seen
----

With the level-sensitive start-up in place, the bias generator on its own at
1.9 V, sf, -40 C, was still at picoamperes 230 us after the input fell to 0 V
or 0.5 V for 50 us and returned in 10 us. It came back 0.42 ms (0 V) and
0.78 ms (0.5 V) after the input's return. The same dips took 60 us to 174 us
at tt, ss and sf from -40 C to -20 C, 94 us at ff, -40 C, and up to 77 us at
sf, 85 C, all at 1.9 V. Dips that end at 1.0 V or above restart within 50 us
at every corner, -40 C to 85 C, from 1.9 V and from 3.7 V, and so do dips to
0 V and 0.5 V from 3.7 V.

Cause
-----

During the dip the falling input couples ``PB`` below ground, and on the
return the PB gate capacitance lifts it to within 0.8 V of ``VIN``. At sf,
-40 C that leaves every PB unit picoamperes, so MR1 charges node S far too
slowly to fire the kick. The edge kick cannot help either: ``XN`` follows
the input down only to 0.2 V to 0.4 V above the bottom of the dip, and after
a dip to 0.5 V MS sees about 1.1 V of source-gate voltage, below its
threshold at that corner.

Fix
---

Not fixed. A 0.15 pF capacitor on ``PB`` behind an NMOS switch with its gate
at ``VIN`` made ``PB`` lag the returning input and restarted every dip within
76 us, but it cost 2.3 degrees of the bias loop's phase margin at sf, 85 C,
1.9 V, slowed the 10 us ramp start-up at sf, 85 C from 39 us to 54 us, and
raised the regulator's output on the return from a 1.0 V dip to 2.22 V at
tt, 27 C (2.07 V without it). It was not kept. A restart that is fast from this state needs a current that exists
while the cell is off, and a bias-free device small enough to stay within
the start-up's 20 nA at 3.7 V would need a channel several millimetres long.

Run
---

Scratch transients of the cell alone with the loads of ``bias_startup`` and
dips to 0 V, 0.5 V, 1.0 V, 1.3 V, 1.5 V and 1.7 V from 1.9 V and 3.7 V at
every corner and -40 C, -20 C and 85 C, on the schematic netlist; a 4 ms run
for the restart time at sf, -40 C.
