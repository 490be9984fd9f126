Slow bias start-up at a crossed corner with a larger CM
=======================================================

Seen
----

In the crossed-corner runs of an intermediate hybrid bias generator (CM of
2.6 pF), the bias_startup bench took 107.5 us at ff devices with high
resistors and capacitors, 85 C, on the 10 us ramp, above the 100 us of the
bias_startup row. The same corner took 64.0 us with the bias generator of
VB/R4 alone.

Cause
-----

CM, the Miller capacitor from ``Y`` to ``VB``, had grown from 2.1 pF to
2.6 pF for about 5 degrees more phase margin in the bias loop, whose R4 is
3.4 times longer with the hybrid current. MS starts the cell by charging CM,
so a larger CM takes longer, and this corner was already the slowest of the
crossed ones. The mechanism was not examined further than that.

Fix
---

CM is back at 2.1 pF. The bias loop keeps 54.6 degrees or more of phase
margin and 7.9 dB of gain margin (ff, 85 C, code 011), and the crossed
corner's start-up is 69.3 us.

Run
---

``make crossed CROSSED_BENCHES=bias_startup`` on both versions, and
``signoff sim benches/crossed/mirdo.toml bias_startup --corner ff_high_rc``
on the bias generator of VB/R4 alone, schematic of the bias cell.
