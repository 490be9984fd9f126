Tap order broken by a gate edge
===============================

Seen
----

The first ``trim_steps`` testbench, with its gates driven through 100 kohm,
checked that ``TOP``, ``TAPU``, ``TAPL`` and ``BOT`` stayed in that order at
every time point of the transient, to catch a false solution of the divider's
behavioural resistors. The extracted
divider failed it at sf, 1.9 V, -40 C: ``TAPU`` stood 0.198 V above ``TOP`` at
170.017 us, 17 ns after the carry from code -1 to code 0, and above ``TOP``
from 170.005 us to 170.078 us. At the ends of the 32 holds the order held and
the steps read 0.510% to 0.529%.

Cause
-----

At the carry ``G4`` rises from 0 V to 1.9 V and ``G0`` to ``G3`` fall. The
gate-drain capacitance of M4, a 120 um switch whose drain is ``TAPU``, lifts
the tap faster than the divider's hundreds of kilohms can hold it, so the
order breaks for about 70 ns. The circuit is right and the check was too
strict.

Fix
---

``benches/lib/taps.ctl`` checks the order only at the ends of the holds, where
``codes.ctl`` samples F. A false solution stays put and is still caught there.

Run
---

``signoff sim signoff/mirdo_trim.toml trim_steps --corner sf`` on the
extracted layout, with the first version of the check.
