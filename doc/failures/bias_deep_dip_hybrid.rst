Slower restart after a 0.5 V input dip with the hybrid bias current
===================================================================

Seen
----

The bias generator on its own, with the loads of ``bias_startup``, took
longer to restart after the input fell from 1.9 V to 0.5 V for 50 us and
returned in 10 us once the PMOS-referenced term was added. Measured from the
start of the return, with R4 alone and then with the hybrid:

.. list-table:: Restart after a dip to 0.5 V from 1.9 V, VB unit back within 2%, from the schematic
   :header-rows: 1

   * - Corner
     - -40 C
     - -20 C
   * - tt
     - 133 us, 295 us
     - 86 us, 167 us
   * - ss
     - 167 us, 436 us
     - 115 us, 248 us
   * - ff
     - 95 us, 184 us
     - 56 us, 103 us
   * - sf
     - 864 us, 2198 us
     - 503 us, 1108 us
   * - fs
     - 56 us, 62 us
     - 54 us, 54 us

Dips to 0 V restarted within 7 us of their earlier times or faster, except at
sf, -40 C (459 us before, 744 us with the hybrid). Dips that end at 1.0 V or above
restart within 54 us at every corner and temperature, from 1.9 V and 3.7 V,
and ``bias_restart`` (a dip to 1.0 V) is met at every corner.

Cause
-----

The restart waits for the current sense: MR1 must lift node ``S`` against
MD, whose gate is ``VB``. R4 is now 26.8 MOhm against 7.8 MOhm, so ``VB``
discharges more slowly during the dip (0.30 V against 0.03 V 20 us into it at
sf, -40 C) and is still at 0.13 V when the input returns. M29 then holds ``Y``
lower, M30 lets ``PB`` sit closer to ``VIN`` (0.72 V to 0.81 V of
source-gate voltage against 0.81 V to 0.87 V), and the PB units, MR1 among
them, carry less current while the cell is off. The underlying limit is the
one in the failure note on the slow restart after a deep input dip.

Fix
---

Not fixed. No row holds dips below 1.0 V. A faster restart from this state
needs a current that exists while the cell is off, as for the earlier note.

Run
---

Scratch transients of the cell alone with the loads of ``bias_startup``,
schematic netlists of the cell with R4 alone and with the hybrid, dips to
0 V and 0.5 V from 1.9 V at every corner and at -40 C and -20 C, runs of 3 ms
and, at sf, 5 ms.
