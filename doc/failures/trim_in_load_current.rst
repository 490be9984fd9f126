Trim input drew its load's charge from the input
================================================

Seen
----

The first current-limited ``mirdo_trim_in`` capped the first inverter's
pull-up with a PB unit and the second inverter's pull-down with a VB unit.
With its pin swept from 0 V to 3.3 V in 1 ms and back, and each output
loading the gate of an F trim switch (pfet_g5v0d10v5, W = 120 um,
L = 0.5 um), the cell's input current peaked at 610 nA (tt, 27 C).

Cause
-----

The second inverter's pull-up was a plain PMOS. When the pin fell, ``TB``
charged the switch gate, about 0.25 pF, to the input within a few hundred
nanoseconds, and that charge came from ``VIN``. A cap on one side of an
inverter limits its crossover current, but not the current that charges its
load.

Fix
---

Both inverters take their pull-up current through a PB unit (W = 1 um,
L = 10 um), and their pull-downs are plain. The peak over the sweep is now
65.7 nA at tt, 27 C and at most 85.5 nA (ff, -40 C, 3.7 V). The outputs
take 21 us to 25 us from 10% to 90% of the input on an F switch gate (tt,
27 C and ff, -40 C).

Run
---

``signoff sim signoff/mirdo.toml trim_pin --corner tt`` on the first version
and ``signoff sim signoff/mirdo.toml trim_pin`` on the second, both on the
schematic.
