Gain margin of the bias loop
============================

Seen
----

With the Miller capacitor connected straight from ``Y`` to ``VB`` (2.9 pF),
the loop had 56 to 62 degrees of phase margin at every corner but only 6.3 dB
to 8.1 dB of gain margin. Between about 40 kHz and 300 kHz the return ratio
stayed flat at -2 dB to -8 dB with its phase near -180 degrees.

A first remedy, an RC low-pass (3 MOhm, 2 pF) between ``PB`` and the gates of
the mirror into ``Y``, raised the gain margin to 15 dB but slowed the start-up
from a 10 us input ramp to as much as 168 us (sf, 1.9 V, 85 C), against the
specification's 100 us.

Cause
-----

Above the Miller pole the capacitor ties ``Y`` and ``VB`` together. The two PB
mirrors then inject (gm/Id of M30) times the current of both branches into the
joined node, and M29 acts as a diode across it. The return ratio settles at
the ratio of the two, 2 (gm/Id)30 / (gm/Id)29 = 2 x 3.1 / 16.3, near 0.4,
with the sign of positive feedback. A longer M30 lowers this only by raising ``Y``, which the
headroom of MP3 at a 1.9 V input does not allow. The low-pass removed one of
the two injections but delayed the mirror into ``Y`` during start-up.

Fix
---

RZ (res_high_po, 1.5 MOhm) in series with CM (2.1 pF) separates ``Y`` from
``VB`` above the zero at 51 kHz, so the flat region is gone. The low-pass was
taken out. With two PB units in the diode the loop now has 71 to 91 degrees
of phase margin and 12.4 dB to 14.6 dB of gain margin at the nominal code,
and at least 68 degrees and 10.5 dB at the trim codes tried.

Run
---

AC return ratio at the gate of M30 (1 GH inductor, 1 F capacitor), schematic
netlist with the bench's loads, at tt 3.3 V 27 C, sf 1.9 V 85 C, ff 3.7 V
-40 C and 85 C, and fs 1.9 V -40 C. Start-up of the low-pass variant:
``signoff sim signoff/mirdo.toml bias_startup --corner tt,ss,ff,sf,fs --at
temp=-40,85 --at tramp=1e-5``.
