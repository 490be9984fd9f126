Loop broken at the divider alone
================================

Seen
----

The loop bench read a loop gain whose phase was -180 deg at 1 mHz at tt,
-40 C, while the regulator started and settled normally in transient.

Cause
-----

The pnp's emitter current came from VOUT, not from the sense point. With the
divider top held by the probe, VOUT still reached the emitter, and a rising
emitter lowers the tap difference, so the part of the loop left closed was a
positive feedback with a gain above one. The probe then saw an open loop with
a right-half-plane pole, where the phase margin alone says nothing.

Fix
---

``mirdo_core`` feeds ``mirdo_vbe`` from SENSE. In ``mirdo`` SENSE is VOUT, so
the circuit is unchanged, and a break at SENSE now opens every path from the
output back to the taps. The loop bench also refuses a loop gain whose real
part at 0.1 Hz is not large and positive.

Run
---

``signoff sim signoff/mirdo.toml loop --corner tt`` before and after.
