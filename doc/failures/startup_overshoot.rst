Start-up overshoot without feed-forward
=======================================

Seen
----

With the first loop alone, a 0 to 3.3 V input ramp of 10 us drove VOUT to
2.71 V at no load and 2.51 V at 100 uA (tt, 27 C). The loop settled to 1.606 V
about 20 us after the ramp, so the locked start-up row would have passed while
the domain's 1.8 V devices saw 2.7 V.

Cause
-----

While VIN rises at 0.33 V/us the pass gate must rise as fast. Through Cc that
takes about 0.8 uA, and the amplifier and driver give at most 2 Ip = 0.6 uA,
and only for a large error at the taps. This is review finding DR-3.

Fix
---

A capacitor from VIN into an NMOS mirror injects Cc dVIN/dt into the gate
through a PMOS mirror of gain 3 (``mirdo_driver``, CFF to MPF1 to MPF3). The
injection is enabled only once TAPL is above an NMOS threshold (node FEN), so
it cannot hold VOUT low early in the ramp, which a first version did
(VOUT stalled near 0.8 V). The peak is now at most 1.86 V (sf, -40 C) in the
startup bench.

Run
---

Scratch prototype decks of the core with an ideal bias, then
``signoff sim signoff/mirdo.toml startup --corner tt`` on the schematic.
