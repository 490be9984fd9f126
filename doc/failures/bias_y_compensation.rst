Bias loop compensated at node Y
===============================

Seen
----

The first cut of the bias generator had M30 as one VB-unit device (W = 1 um,
L = 8 um), a single PB unit in the diode and a capacitor from node ``Y`` to
``VSS`` as the only compensation. Its loop gain, broken at the gate of M30, was
about 70 dB at low frequency. With 2 pF at ``Y`` the loop crossed unity near
300 kHz with 233 degrees of phase lag, so it was unstable, and a transient run
from its operating point ended in the zero-current state. 20 pF gave 14
degrees of phase margin, and 100 pF were needed for 63 degrees.

Cause
-----

Node ``Y`` must be the dominant pole, yet the loop also passes through ``VB``,
where R4 (about 8 MOhm) and the gates that hang on ``VB`` form a pole near
40 kHz. The transconductance from ``Y`` to the current in M29 is the product
of M30's gm, the mirror ratio and gm29 times R4, about 20 uS. The capacitor
at ``Y`` must hold the unity-gain frequency well below the ``VB`` pole against
that, which takes tens of picofarads. The PB mirror into ``Y`` also feeds ``Y``
directly, a positive path that the ``VB`` pole no longer cancels at high
frequency.

Fix
---

M30 became a stack of ten W = 0.5 um, L = 20 um devices, which runs in strong
inversion and lowers gm/Id from 17 /V to 3.1 /V. A Miller capacitor from
``Y`` to ``VB`` replaced the capacitor at ``Y`` and splits the two poles. The
resistor in series with it is described in the note on the gain margin of the
bias loop.

Run
---

AC runs of the return ratio at the gate of M30 (1 GH inductor to ``Y``, 1 F
capacitor from the test source), tt, 3.3 V, 27 C, on a SPICE prototype of the
cell before it was drawn in xschem, and a transient of the same prototype from
its operating point with a 2 nA, 2 us current pulse into ``Y``.
