Trim input (mirdo_trim_in)
==========================

``mirdo_trim_in`` turns one trim pin into a true and a complement signal at
input level. There is one instance per pin (``xtin_f0`` to ``xtin_f4`` and
``xtin_vb0`` to ``xtin_vb2`` in ``mirdo_core``). The pin drives the gate of a
long 5 V NMOS (M1) against one PB unit of pull-up (M2, 20 nA), and two static
inverters from ``VIN`` follow the internal node ``sense``. A pin is a static
logic level referred to ``VSS``. It is read as high above 1.2 V and low below
0.4 V, and it tolerates any level up to ``VIN``, because it reaches only a
gate.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VIN``
     - supply
     - input supply, 1.9 V to 3.7 V
   * - ``VSS``
     - ground
     -
   * - ``PB``
     - input
     - PMOS bias gate from ``mirdo_bias`` (PB unit: 20 nA at tt, 27 C)
   * - ``PIN``
     - input
     - trim pin
   * - ``T``
     - output
     - follows ``PIN``, ``VSS`` or ``VIN``
   * - ``TB``
     - output
     - complement of ``T``

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Size set by
   * - M1
     - nfet_g5v0d10v5
     - 1 / 8 um
     - a threshold near 0.8 V at 20 nA, midway between 0.4 V and 1.2 V
   * - M2
     - pfet_g5v0d10v5
     - 1 / 10 um
     - one PB unit, 20 nA while the pin is high
   * - M3, M4
     - pfet, nfet_g5v0d10v5
     - 1 / 2 um
     - first inverter (``sense`` to ``T``); the length holds off-state
       leakage to picoamperes
   * - M5, M6
     - pfet, nfet_g5v0d10v5
     - 1 / 2 um
     - second inverter (``T`` to ``TB``), as M3 and M4

Cw1 to Cw3 (5 fF each) are estimated wire loads on ``PB``, ``T`` and ``TB``.
The outputs drive static gates only (a 120 um trim switch or an R4 switch), so
the inverters need no strength.

Thresholds
----------

The pin's switching level is where M1 sinks the pull-up current. It is set by
M1's threshold and barely by ``VIN``.

.. list-table:: Pin level at which T crosses VIN/2, pull-up 20 nA, from the schematic
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 0.895 to 0.897 V
     - 0.803 to 0.806 V
     - 0.723 to 0.725 V
   * - ss
     - 0.923 to 0.925 V
     - 0.831 to 0.833 V
     - 0.753 to 0.755 V
   * - ff
     - 0.869 to 0.871 V
     - 0.775 to 0.779 V
     - 0.695 to 0.697 V
   * - sf
     - 0.839 to 0.841 V
     - 0.747 to 0.749 V
     - 0.665 to 0.669 V
   * - fs
     - 0.953 to 0.955 V
     - 0.861 to 0.863 V
     - 0.781 to 0.783 V

Each range spans ``VIN`` = 1.9 V and 3.7 V. ``TB`` crosses at the same pin
level within 1 mV, and the cell has no hysteresis. With the pull-up at 10 nA
or 40 nA, for a bias generator off its nominal current, the extremes move to
0.619 V (sf, 85 C, 10 nA) and 0.989 V (fs, -40 C, 3.7 V, 40 nA), so the pin
keeps at least 0.21 V of margin on either side. With the pin at 0.4 V or at
1.2 V, ``T`` and ``TB`` were within 10 mV of their rails at every point.

Supply current
--------------

.. list-table:: Current from VIN into one cell, pull-up 20 nA, from the schematic
   :header-rows: 1

   * - Pin
     - Range over corners, -40 C to 85 C, 1.9 V and 3.7 V
     - Worst point
   * - 0 V
     - 6 pA to 18 pA
     - sf, 85 C, 3.7 V
   * - 0.4 V
     - 6 pA to 0.42 nA
     - sf, 85 C, 3.7 V
   * - 1.2 V or ``VIN``
     - 20.7 nA to 23.0 nA
     - ff and fs, -40 C, 3.7 V

The high-level current is the PB unit's, a little above 20 nA because M2 sees
more drain-source voltage than the bias diode. The current of the bias diode
itself is not counted here. With 0.5 um inverters the 0 V figure was 0.64 nA at
sf, 85 C, 3.7 V, which is why the inverters are 2 um long.

``T`` of a low pin is defined only once ``PB`` conducts. While the bias
generator is still off, ``sense`` is held by leakage and capacitance alone, so
the F and Vb codes during the first part of a start-up are not those of the
pins.

Runs
----

All figures come from one scratch testbench, run with ngspice 45 in batch mode
with signoff's start-up lines and the kit's corner models, and not kept in the
project. It holds one ``mirdo_trim_in``, its ``PB`` from a pfet_g5v0d10v5
W = 1 um L = 10 um diode on ``VIN`` fed by an ideal 10, 20 or 40 nA sink, a
separate ``VIN`` source for the cell so that the diode current is excluded,
and the pin driven through 10 kohm. For each corner, temperature (-40, 27,
85 C), input (1.9 V, 3.7 V) and pull-up current it runs a DC sweep of the pin
from 0 V to ``VIN`` in 2 mV steps for the thresholds, then a 200 us transient
that holds the pin at 0 V, 0.4 V, 1.2 V and ``VIN`` for 50 us each (1 us
edges) and averages the cell's input current over the last 10 us of each.
