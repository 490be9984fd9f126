Bias generator lost after an input step
=======================================

Seen
----

The trim bench's fallback power-up first stepped VIN from 0 V to 3.7 V at
t = 0 (fs, -20 C, 100 uA, trimmed code). VB ran up to 1.27 V, fell to 7 mV
within about 40 us, and stayed there for about 650 us while VOUT sat at
2.2 V, before leakage restarted the cell and VOUT returned to 1.591 V. With
the input ramped in 10 us, as in the start-up row, the same point settles to
1.591 V in 50 us.

Cause
-----

The start-up device MS pushes node Y up until the PB units charge node XN.
On a step the push lasts long enough that VB overshoots through the Miller
capacitor CM; M29 then pulls Y to ground, M30 turns off, the PMOS mirror
stops and VB decays through R4. Once XN has been charged, nothing discharges
it, so the start-up cannot fire again while VIN stays up.

Fix
---

Not fixed yet. The trim bench powers up with a 10 us ramp, as the
specification's start-up does, and the failure stays open in the pending
list (bias_restart). A start-up that fires whenever the cell is off needs a
small always-on current, which the 20 nA start-up budget allows.

Run
---

Scratch copy of the trim bench's deck at fs, -20 C, with the same codes and a
1 ms transient from ``uic``.
