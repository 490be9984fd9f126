Slow start-up behind the pass-gate hold
=======================================

Seen
----

With the hold device MH added and the start-up pull-down left at two VB
units (50 nA), the regulator settled 114 us to 134 us after the 100 ns input
step of ``bias_restart`` at tt (-40 C to 85 C), against 18 us to 46 us
before. The startup bench at fs read 110 us to 146 us, and at 85 C, 100 uA
the output was still moving at the end of the 200 us run. With eight units
(200 nA) the worst point was sf, 85 C, 100 uA at 93.9 us, against a limit of
100 us.

Cause
-----

Without the hold the pass gate started at ground and the output came up with
the input. With the hold the gate starts at ``VIN``, and once ``XN`` releases
it only the start-up pull-down brings it down. The pull-down first has to
move the gate about 1 V to the pass device's threshold, discharging Cc and
the pass device's gate, and then slews the output at Ipd / Cc until either
side of the pair conducts. At 50 nA that is about 20 mV/us, so the output
needed about 90 us after the gate reached the threshold.

Fix
---

The pull-down is twelve VB units (MSU1 to MSU12, 300 nA at tt, 27 C, equal
to Ip). The worst start-up is now 76.9 us (sf, 85 C, 100 uA) and the highest
start-up output 1.602 V (ff, 85 C, no load). Sixteen units started faster
but overshot to 1.76 V at ff, -40 C, no load, because the loop could not stop
an output rising at 0.16 V/us once the pull-down released.

Run
---

``signoff sim signoff/mirdo.toml bias_restart --corner tt`` and ``startup
--corner fs`` with two units, ``startup --corner sf,fs`` with eight, and
``startup`` at every corner with twelve, on the schematic. The sixteen-unit
start-ups were scratch copies of the startup decks at ff, -40 C and sf,
85 C.
