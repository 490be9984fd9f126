Trim input (mirdo_trim_in)
==========================

``mirdo_trim_in`` turns one trim pin into a true and a complement signal at
input level. There is one instance per pin (``xtin_f0`` to ``xtin_f4`` and
``xtin_vb0`` to ``xtin_vb2`` in ``mirdo_core``). The pin drives the gate of a
long 5 V NMOS (M1) against one PB unit of pull-up (M2, 20 nA), and two
inverters from ``VIN`` follow the internal node ``sense``. A pin is a static
logic level referred to ``VSS``. It is read as high above 1.2 V and low below
0.4 V, and it tolerates any level up to ``VIN``, because it reaches only a
gate and the drain of its pull-down.

Each pin is held low by MPD, a few nanoamperes from a VB mirror, so an open
pin reads low once the bias generator runs. Each inverter draws its pull-up
current through a PB unit, so a pin at an intermediate level, or one that
moves slowly, costs at most three PB units.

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
     - PMOS bias gate from ``mirdo_bias`` (PB unit: 21 nA at tt, 27 C)
   * - ``PIN``
     - input
     - trim pin
   * - ``T``
     - output
     - follows ``PIN``, ``VSS`` or ``VIN``
   * - ``TB``
     - output
     - complement of ``T``
   * - ``VB``
     - input
     - NMOS bias gate from ``mirdo_bias``, for the pin's pull-down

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
   * - MPD
     - nfet_g5v0d10v5
     - 0.42 / 20 um
     - 3.6 nA to 7.9 nA from ``VB``, far below what a 10 kohm driver supplies
   * - M3S, M5S
     - pfet_g5v0d10v5
     - 1 / 10 um
     - one PB unit each, the pull-up current of the first and second inverter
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
The outputs drive static gates only (a 120 um trim switch or an R4 switch).
A PB unit charges a 120 um switch gate from 10% to 90% of the input in 21 us
to 25 us (tt, 27 C and ff, -40 C), and the pull-downs are fast. A cap on the
pull-down side alone would not do: the first version capped the second
inverter's pull-down, and its plain pull-up drew 610 nA from ``VIN`` to
charge the switch gate (see the failure note on the trim input drawing its
load's charge from the input).

Thresholds
----------

The pin's switching level is where M1 sinks the pull-up current. It is set by
M1's threshold and barely by ``VIN``.

.. list-table:: Pin level at which the first stage switches, rising / falling, from the schematic
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 85 C
   * - tt, 3.3 V
     - 0.906 / 0.896 V
     - 0.808 / 0.796 V
     - 0.718 / 0.704 V
   * - ss, 1.9 V
     - 0.931 / 0.927 V
     - 0.833 / 0.827 V
     - 0.743 / 0.736 V
   * - ff, 3.7 V
     - 0.883 / 0.872 V
     - 0.785 / 0.772 V
     - 0.695 / 0.680 V
   * - sf, 1.9 V
     - 0.840 / 0.834 V
     - 0.739 / 0.732 V
     - 0.645 / 0.637 V
   * - fs, 1.9 V
     - 0.960 / 0.955 V
     - 0.862 / 0.856 V
     - 0.772 / 0.764 V

The pin moves at 0.5 mV/us to 0.9 mV/us in the bench, and ``sense`` lags it
by a few microseconds, so the rising level reads a few millivolts high and
the falling one a few millivolts low. The cell has no hysteresis of its own,
and the static threshold lies between the two. The lowest and highest levels
(0.637 V, sf, 85 C and 0.960 V, fs, -40 C) leave at least 0.24 V of margin to
0.4 V and 1.2 V. ``T`` and ``TB`` reach their rails at both ends of every
sweep.

Supply current
--------------

.. list-table:: Current from VIN into one cell, from the schematic
   :header-rows: 1

   * - Pin
     - Range over corners at -40 C, 27 C and 85 C
     - Worst point
   * - 0 V
     - 5 pA to 15 pA
     - ff, 85 C, 3.7 V
   * - ``VIN``
     - 14.7 nA to 27.8 nA
     - ff, -40 C, 3.7 V
   * - peak over the sweep
     - 43.4 nA to 85.5 nA
     - ff, -40 C, 3.7 V

The high-level current is M2's PB unit. The peak, the row trim_pin_current
(at most 100 nA), is M2 with one capped inverter passing through its
threshold. The pull-down's current comes from whatever drives the pin, not
from ``VIN``, and is zero with the pin low, so a regulator with every pin low
draws nothing extra in its eight trim inputs.

An open pin starting at 1.0 V is pulled below 0.4 V within 7 us to 24 us of
the input's 10 us power-up ramp and ends within 0.2 uV of ``VSS`` at every
corner and temperature, with ``T`` low. ``T`` of a low pin, and the pull-down,
are defined only once ``PB`` and ``VB`` conduct. While the bias generator is
still off, ``sense`` is held by leakage and capacitance alone, and the
capped pull-ups cannot raise ``T`` or ``TB``, so the F and Vb codes during
the first part of a start-up are not those of the pins.

Runs
----

The figures come from ``signoff sim signoff/mirdo.toml trim_pin -j 2`` on
the schematic, every corner at -40 C, 27 C and 85 C. The bench holds one
``mirdo_trim_in`` on a ``mirdo_bias`` loaded as in ``bias_startup``, with
seven more trim inputs on the same bias, one of them with its pin open from
1.0 V. The input ramps in 10 us; from 200 us the pin is swept through 10 kohm
from 0 V to the corner's supply in 4 ms, held for 100 us and swept back in
4 ms. Both outputs load the gate of an F trim switch, and the cell has a
source of its own, so its current is measured alone. The rise times are from
the same decks with two more measures.
