Bias start-up falls back to zero
================================

Seen
----

Two start-up circuits left the zero-current state and then fell back into it.

The first pulled ``PB`` down with an NMOS whose gate was coupled to the input
ramp by 0.1 pF and released by two VB units. At tt, -40 C, 10 us ramp, ``VB``
rose to 1.04 V at 6.4 us, the pull-down released, and ``VB`` decayed to 24 mV
by the end of the run. The VB-unit current ended at 0.5 pA and the bench
printed no ``settle_us``.

The second pushed ``Y`` up with a PMOS (W = 1 um, L = 10 um) released by two
PB units charging 0.1 pF, with three PB units in the diode and the Miller
capacitor (2.9 pF) straight from ``Y`` to ``VB``. With a 10 us ramp it
started and then collapsed to zero at tt and ff, -40 C, and it took 290 us
and 240 us to settle at tt and fs, 85 C.

Cause
-----

The Miller capacitor ties ``Y`` to ``VB``. Pulling ``PB`` down charges both
nodes together, so ``Y`` sits near ``VB`` instead of a gate-source voltage of
M30 above ground, and when ``VB`` decays through R4 it drags ``Y`` below the
threshold of M30. The PMOS currents then stop and nothing recharges ``Y``. A
strong push on ``Y`` with a fast release fails the same way: ``VB`` overshoots,
M29 pulls ``Y`` down, and the release has already latched.

Fix
---

The kick now pushes ``Y`` up (MS, W = 1 um, L = 20 um), which charges the
Miller capacitor in the direction of its operating voltage, and RZ in series
with CM limits how far ``VB`` follows ``Y``. With RZ in place and two PB units in
the diode, the same strong kick with the fast release starts at every corner
and temperature of the row. The chosen MS also starts everywhere at a quarter
and at four times its strength.

Run
---

``signoff sim signoff/mirdo.toml bias_startup --corner tt --at temp=-40 --at
tramp=1e-5`` on the first circuit, and ``signoff sim signoff/mirdo.toml
bias_startup --corner tt,ss,ff,sf,fs --at temp=-40,85 --at tramp=1e-5`` on the
second, both on the schematic.
