Bias generator (mirdo_bias)
===========================

``mirdo_bias`` sets ``VB``, the gate voltage of every NMOS current sink in the
regulator, and ``PB``, the gate voltage of every PMOS pull-up. It follows the
self-biased generator of "A 530nA quiescent current low-dropout regulator with
embedded reference for wake-up receivers" (Gao, Jiang, Li, Wang), Appendix A,
Eq. A1. The reference device M29, a 5 V NMOS in saturation, holds its
gate-source voltage ``VB`` across the resistor R4, so the reference current
is ``VB``/R4. ``VB`` falls with temperature and R4 (res_high_po) rises, so
the bias current falls by 2.3e-3 /K, and the amplifier's tail, a VB mirror,
inherits that coefficient.
The cell draws 261 nA at tt, 3.3 V, 27 C, 15 nA of it in the start-up's
current sense, and it runs from a 1.9 V input at every corner because no
branch stacks an NMOS gate-source voltage on a PMOS source-gate voltage
(design review of the mirdo plan, finding DR-7).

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
   * - ``G0``
     - input
     - high (input level) shorts the 1-step R4 segment
   * - ``G1``
     - input
     - high shorts the 2-step R4 segment
   * - ``G2``
     - input
     - high shorts the 4-step R4 segment
   * - ``VB``
     - output
     - gate voltage of M29, the NMOS reference device
   * - ``PB``
     - output
     - gate voltage of the PMOS diode MP1, source at ``VIN``

``mirdo_core`` drives ``G0`` from ``tvb0_n``, ``G1`` from ``tvb1_n`` and
``G2`` from ``tvb2``, so pin code 000 gives the nominal R4.

Bias units
----------

Every block sizes its mirrors in these units.

.. list-table:: Units at tt, 3.3 V, 27 C, code 000, from the schematic
   :header-rows: 1

   * - Unit
     - Device
     - Bias
     - Current
   * - VB unit
     - nfet_g5v0d10v5, W = 1 um, L = 8 um, gate ``VB``, source ``VSS``
     - drain at 0.5 V
     - 25.05 nA
   * - PB unit
     - pfet_g5v0d10v5, W = 1 um, L = 10 um, gate ``PB``, source and body
       ``VIN``
     - drain at 0.5 V
     - 21.24 nA

A PB unit in the diode itself carries 19.6 nA at 1.03 V. The unit reads 8%
more with 2.8 V across it, from channel-length modulation.

Operation
---------

Three branches run from ``VIN`` to ``VSS``.

- MP1A and MP1B, a PMOS diode of two PB units, are fed by the NMOS stack
  M30A to M30J, whose gates are node ``Y``. The diode sets ``PB``.
- MP2A to MP2E, five PB units, feed R4, whose top is ``VB``.
- MP3A to MP3E, five PB units, feed node ``Y`` against M29A to M29D, four VB
  units with their gates at ``VB``.

If M29 sinks more than the mirror delivers, ``Y`` falls, M30 conducts less and
every PMOS current drops, which lowers ``VB``. The loop settles where M29
carries the current that R4 takes at ``VB``, which is Eq. A1. The highest node
is ``Y``, one gate-source voltage of the M30 stack above ground (1.53 V at fs,
-40 C), which leaves MP3 0.37 V at a 1.9 V input. The VB unit stays within
1.2% of its 1.9 V value down to a 1.7 V input at ss, sf and fs, -40 C.

The loop has a positive path as well. The mirror into ``Y`` follows the
current that ``Y`` controls, so at frequencies above the ``VB`` pole (R4 of
7.8 MOhm against the gates on ``VB``) node ``Y`` sees positive feedback. In a
first cut a capacitor at ``Y`` alone needed about 100 pF. Instead CM (2.1 pF)
is a Miller capacitor from ``Y`` to ``VB`` that splits the two poles, and RZ
(1.5 MOhm) in its path puts a zero at 51 kHz and separates ``Y`` from ``VB``
at high frequency. The long M30 stack runs in strong inversion (gm/Id of
3.1 /V at 40 nA against 16.3 /V for M29), which keeps the positive path
small.

R4 trim
-------

R4 is 37 half-step units in series: a base of 23 at ``VB`` and segments of 8,
4 and 2 units at the grounded end, each shorted by a 5 V NMOS with its source
towards ``VSS``. Code 000 leaves the base and the 4-step segment, 31 units or
7.8 MOhm. A step is 2/31 of R4, 6.45%, and the codes span -25.8% to +19.4%.
The highest source of a closed switch is 0.20 V (MT2 at code 111), so every
switch has at least 1.7 V of gate drive. Its on-resistance there is 4.5 kOhm
at fs, -40 C, 1.9 V, 0.9% of a step.

.. list-table:: VB unit against code at tt, 3.3 V, 27 C, from the schematic
   :header-rows: 1

   * - Code
     - Step
     - R4 / nominal
     - VB
     - VB unit
   * - 100
     - -4
     - 0.742
     - 0.838 V
     - 34.52 nA (+37.8%)
   * - 101
     - -3
     - 0.806
     - 0.833 V
     - 31.59 nA (+26.1%)
   * - 110
     - -2
     - 0.871
     - 0.827 V
     - 29.07 nA (+16.1%)
   * - 111
     - -1
     - 0.935
     - 0.822 V
     - 26.92 nA (+7.5%)
   * - 000
     - 0
     - 1
     - 0.818 V
     - 25.05 nA
   * - 001
     - +1
     - 1.065
     - 0.814 V
     - 23.42 nA (-6.5%)
   * - 010
     - +2
     - 1.129
     - 0.810 V
     - 22.00 nA (-12.2%)
   * - 011
     - +3
     - 1.194
     - 0.806 V
     - 20.72 nA (-17.3%)

The percentage steps at fs, -40 C, 1.9 V and at ff, 85 C, 3.7 V agree with
these within 1.4 points.

Start-up
--------

With no current, ``PB`` sits at ``VIN``, ``VB`` at 0 V and ``Y`` near 0 V. The
start-up device MS, a long PMOS from ``VIN`` to ``Y``, pushes ``Y`` up whenever
its gate ``XN`` is low. This charges CM towards its operating voltage, M30
turns on and the mirrors start. MRA and MRB, two PB units, pull ``XN`` to
``VIN`` once the cell carries current, and MS then leaks 1.3 fA (ff, 85 C,
3.7 V). A kick into ``PB`` instead, or a strong kick with a fast release and
no RZ, let the cell fall back to zero (see the failure note on the bias
start-up falling back to zero).

Two things pull ``XN`` low:

- On power-up from zero, CS holds ``XN`` near ``VSS`` while ``VIN`` rises.
- At any other time, the current sense at node ``S`` does. MR1, a half PB
  unit, pulls ``S`` up against MD, a short NMOS on ``VB`` (W = 10 um,
  L = 1 um). While the cell runs, MD can sink microamperes and ``S`` stays a
  few millivolts above ``VSS``. When the cell's current falls below about half its
  nominal value, ``VB`` has dropped far enough that MR1 wins, ``S`` rises and
  MXD pulls ``XN`` to ground until the cell is back. A sense that fires near
  the nominal current re-kicked the cell after every undershoot (see the
  failure note on the bias restart that fired near the cell's own current).

The running cell therefore restarts after a collapse whatever the input did
before. The sense costs MR1's current, 15.4 nA at tt, 3.3 V, 27 C, the
start-up's only static current. It needs some current in the PB units to
fire: after an input dip to 0 V or 0.5 V at 1.9 V and -40 C to -20 C the cell
can sit at picoamperes, and at sf, -40 C it restarts only 0.42 ms to 0.78 ms
after the input's return (see the failure note on the slow restart after a
deep input dip). Dips that end at 1.0 V or above restart within 50 us at every
corner and temperature.

A step from 1.9 V to 3.7 V in 1 us lifts the VB unit to nearly twice its
value, and it is back within 0.2% after 14 us to 31 us (tt, 27 C; ss, 85 C;
ff, -40 C). The same step in 10 us lifts it by 9% to 16%, back within 0.2%
after 17 us to 35 us. These line steps were run on the cell before the
current sense was added, which draws no current while ``S`` is low.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L
     - Size set by
   * - MP1A, MP1B
     - pfet_g5v0d10v5
     - 1 / 10 um
     - two PB units, 40 nA in the diode branch; one unit gave a ``PB`` pole low
       enough to cost phase margin
   * - M30A to M30J
     - nfet_g5v0d10v5
     - 0.5 / 20 um, ten in series
     - low gm/Id for the gain margin, while ``Y`` stays 0.37 V below a 1.9 V
       input
   * - MP2A to MP2E
     - pfet_g5v0d10v5
     - 1 / 10 um
     - five PB units, about 100 nA into R4
   * - R1 to R37
     - res_high_po
     - 0.35 / 252 um
     - half-step unit, 252 kOhm; 31 units set the VB unit to 25.0 nA at tt,
       27 C
   * - MT0, MT1, MT2
     - nfet_g5v0d10v5
     - 2 / 1 um
     - on-resistance under 1% of a step at 1.9 V
   * - MP3A to MP3E
     - pfet_g5v0d10v5
     - 1 / 10 um
     - five PB units, the current of M29 at balance
   * - M29A to M29D
     - nfet_g5v0d10v5
     - 1 / 8 um
     - four VB units, about 100 nA of reference current
   * - CM
     - cap_mim_m3_1
     - 32 / 32 um, 2.1 pF
     - phase margin at the slowest corner (sf, 85 C)
   * - RZ
     - res_high_po
     - 0.35 / 1500 um, 1.5 MOhm
     - zero at 51 kHz, gain margin above 12 dB
   * - CS
     - cap_mim_m3_1
     - 7 / 7 um, 0.10 pF
     - holds ``XN`` against the coupling of MS and MR during the ramp; larger
       values let ``XN`` lag a running cell's line steps
   * - MS
     - pfet_g5v0d10v5
     - 1 / 20 um
     - kick strength, in the middle of a range from a quarter to four times
       that starts at every corner
   * - MRA, MRB
     - pfet_g5v0d10v5
     - 1 / 10 um
     - release time of the kick
   * - MR1
     - pfet_g5v0d10v5
     - 0.5 / 10 um
     - half a PB unit, the sense's static current; a quarter unit restarted
       the cell more slowly after input steps to 3.7 V
   * - MD
     - nfet_g5v0d10v5
     - 10 / 1 um
     - sinks far more than MR1 at the nominal ``VB``, so ``S`` rises only
       below about half the nominal current
   * - MXD
     - nfet_g5v0d10v5
     - 1 / 2 um
     - pulls ``XN`` down against MRA and MRB while ``S`` is high

Cw1 to Cw5 are estimated wire loads of 5 fF on ``VB``, 5 fF on ``PB``, 3 fF on
``Y``, 2 fF on ``XN`` and 2 fF on ``S``. Matched units are separate instances.

Results
-------

All figures below are from the schematic. The bench ``bias_startup`` holds
the cell with the loads it has in the regulator: on ``VB`` eight tail units,
five pnp-sink units and two start-up pull-down units, on ``PB`` eight idle
trim-pin pull-ups. It ramps ``VIN`` from 0 V to ``vdd`` in ``tramp`` through
100 Ohm, with code 000 on the trim gates through 100 kOhm, runs 400 us past
the end of the ramp and prints ``vb_end``, ``iunit_na`` (VB unit, drain at
0.5 V), ``ipb_na`` (PB unit, drain at 0.5 V) and ``icell_na`` (the cell's own
input current), each averaged over the last 20 us. ``settle_us`` is the time
from the end of the ramp to the last exit of the VB-unit current from a 2%
band around its final value, or 0 where it settled before the ramp ended. A
cell that does not start (VB unit under 5 nA at the end) prints no
``settle_us``.

.. list-table:: Bias at each corner's own supply and temperature, from the schematic
   :header-rows: 1

   * - Corner
     - ``VB``
     - VB unit
     - PB unit
     - Cell current
   * - tt, 3.3 V, 27 C
     - 0.818 V
     - 25.05 nA
     - 21.24 nA
     - 261 nA
   * - ss, 1.9 V, -40 C
     - 0.938 V
     - 26.66 nA
     - 22.98 nA
     - 282 nA
   * - sf, 1.9 V, -40 C
     - 0.847 V
     - 23.40 nA
     - 19.99 nA
     - 248 nA
   * - fs, 1.9 V, -40 C
     - 0.967 V
     - 26.59 nA
     - 22.95 nA
     - 280 nA
   * - ff, 3.7 V, 85 C
     - 0.706 V
     - 23.79 nA
     - 20.01 nA
     - 246 nA

.. list-table:: Bias at 1.9 V, 85 C, from the schematic
   :header-rows: 1

   * - Corner
     - ``VB``
     - VB unit
     - PB unit
     - Cell current
   * - tt
     - 0.729 V
     - 21.53 nA
     - 18.23 nA
     - 226 nA
   * - ss
     - 0.754 V
     - 20.18 nA
     - 17.14 nA
     - 212 nA
   * - ff
     - 0.706 V
     - 23.68 nA
     - 20.00 nA
     - 248 nA
   * - sf
     - 0.655 V
     - 17.06 nA
     - 14.36 nA
     - 179 nA
   * - fs
     - 0.782 V
     - 20.26 nA
     - 17.22 nA
     - 212 nA

Over all points of the start-up row the VB unit runs from 17.06 nA (sf,
85 C, 1.9 V) to 31.87 nA (ff, -40 C, 3.7 V). From 1.9 V to 3.7 V it changes by
0.6% at most.

At tt, 3.3 V the VB unit is 28.78, 27.42, 26.02, 25.05, 23.70 and 21.62 nA at
-40, -15, 10, 27, 50 and 85 C, nearly linear, so its temperature coefficient
is -2.3e-3 /K of the 27 C value over -40 C to 85 C. ``VB`` falls by
1.48 mV/K and the PB unit by 2.4e-3 /K.

.. list-table:: settle_us of the start-up row, from the schematic
   :header-rows: 1

   * - Corner
     - -40 C, 10 us ramp
     - 85 C, 10 us ramp
     - 1 ms ramp, both temperatures
   * - tt, 3.3 V
     - 21.6 us
     - 26.8 us
     - 0
   * - ss, 1.9 V
     - 30.5 us
     - 40.1 us
     - 0
   * - ff, 3.7 V
     - 14.7 us
     - 20.4 us
     - 0
   * - sf, 1.9 V
     - 33.6 us
     - 38.6 us
     - 0
   * - fs, 1.9 V
     - 18.7 us
     - 40.9 us
     - 0

The specification's limit is 100 us. On the 1 ms ramps the VB unit is within
2% of its final value from about half the ramp on. The cell also starts at
every corner and both temperatures with ramps of 1 us, 100 us and 10 ms
(settle_us at most 46.9 us), with ``VIN`` at 1.9 V and at 3.7 V (at most
54.7 us, sf, 85 C, 3.7 V), and with trim codes 100 and 011 (at most 43.7 us).

In the regulator, the bench ``bias_restart`` (10 uA) steps the input from
0 V to the corner's supply in 100 ns, dips it to 1.0 V for 50 us, and changes
``TRIM_VB`` from 000 to 011 and then to 100 through 10 kohm. The worst
settling of VOUT over -40 C, -20 C and 85 C is listed below, measured from
each event (from the start of the input's return for the dip).

.. list-table:: bias_restart at each corner, worst of -40 C, -20 C and 85 C, from the schematic
   :header-rows: 1

   * - Corner
     - Step
     - Dip
     - Code 011
     - Code 100
     - Highest VOUT
   * - tt, 3.3 V
     - 45.1 us
     - 33.5 us
     - 19.7 us
     - 22.6 us
     - 3.37 V (step)
   * - ss, 1.9 V
     - 92.2 us
     - 48.1 us
     - 23.7 us
     - 28.4 us
     - 1.87 V (dip)
   * - ff, 3.7 V
     - 37.2 us
     - 24.1 us
     - 16.2 us
     - 18.5 us
     - 3.74 V (step)
   * - sf, 1.9 V
     - 52.6 us
     - 46.8 us
     - 24.2 us
     - 28.2 us
     - 1.83 V (dip)
   * - fs, 1.9 V
     - 83.7 us
     - 47.8 us
     - 22.4 us
     - 27.1 us
     - 1.89 V (dip)

The step's settling at ss and fs, 85 C is the regulator's own start-up: the
bias generator before the current sense gave 93.5 us and 83.8 us there. The
output peaks above 1.95 V at tt and ff are described in the failure note on
the output peak on a fast power-up and on the return from a dip.

Loop stability
--------------

.. list-table:: Return ratio at the gates of M30, code 000, from the schematic, before and after the current sense
   :header-rows: 1

   * - Corner
     - Crossover
     - Phase margin
     - Gain margin
   * - tt, 3.3 V, 27 C
     - 21.1 kHz
     - 77.7 / 77.3 deg
     - 13.6 / 13.3 dB
   * - tt, 3.3 V, -40 C
     - 29.3 kHz
     - 85.9 / 85.5 deg
     - 12.9 / 12.7 dB
   * - tt, 3.3 V, 85 C
     - 16.3 kHz
     - 72.0 / 71.6 deg
     - 12.3 / 12.2 dB
   * - ss, 1.9 V, -40 C
     - 23.7 kHz
     - 88.4 / 88.1 deg
     - 12.7 / 12.5 dB
   * - ss, 1.9 V, 85 C
     - 13.3 kHz
     - 74.6 / 74.3 deg
     - 13.0 / 12.8 dB
   * - sf, 1.9 V, -40 C
     - 23.2 kHz
     - 86.4 / 86.0 deg
     - 12.4 / 12.1 dB
   * - sf, 1.9 V, 85 C
     - 12.6 kHz
     - 70.9 / 70.6 deg
     - 11.5 / 11.4 dB
   * - fs, 1.9 V, -40 C
     - 25.3 kHz
     - 90.0 / 89.6 deg
     - 12.0 / 11.8 dB
   * - fs, 1.9 V, 85 C
     - 14.1 kHz
     - 74.9 / 74.6 deg
     - 12.8 / 12.6 dB
   * - ff, 3.7 V, -40 C
     - 36.3 kHz
     - 82.9 / 82.5 deg
     - 13.0 / 12.8 dB
   * - ff, 3.7 V, 85 C
     - 20.2 kHz
     - 69.6 / 69.2 deg
     - 11.7 / 11.5 dB

The current sense loads ``PB`` with MR1 and ``VB`` with MD, which costs at
most 0.4 degrees and 0.25 dB and leaves every crossover within 0.1 kHz. At
trim code 011, the lowest bias current, the worst points are ff, 85 C,
3.7 V (64.9 / 64.4 degrees) and sf, 85 C, 1.9 V (9.75 / 9.62 dB). A 100 mV
input step in 10 ns after settling moved the VB unit by 1.2 nA to 2.6 nA for
2 us to 6 us, with no ringing (tt, 27 C; sf and ss, 85 C; ff and fs, -40 C),
on the cell before the current sense, which stays off while the cell runs.
The start-up transients above are the large steps. Eight mismatch samples at
tt, 27 C, 10 us ramp, gave VB units of 23.10 nA to 26.98 nA and settle_us of
25.3 us to 28.8 us.

Runs
----

The bench figures come from these commands in the project's root, on the
schematic netlist from ``make build/xschem/mirdo_bias.spice``::

    signoff sim signoff/mirdo.toml bias_startup -j 2
    signoff sim signoff/mirdo.toml bias_startup --corner tt --at temp=27 --at tramp=1e-5
    signoff sim signoff/mirdo.toml bias_startup --corner tt,ss,ff,sf,fs --at temp=85 --at vdd=1.9 --at tramp=1e-5 -j 2
    signoff sim signoff/mirdo.toml bias_startup --corner tt --at temp=-40,-15,10,27,50,85 --at tramp=1e-5 -j 2
    signoff sim signoff/mirdo.toml bias_startup --corner tt,ss,ff,sf,fs --at temp=-40,85 --at tramp=1e-6,1e-4,1e-2 -j 2
    signoff sim signoff/mirdo.toml bias_startup --corner tt,ss,ff,sf,fs --at temp=-40,85 --at tramp=1e-5 --at vdd=1.9,3.7 -j 2
    signoff sim signoff/mirdo.toml bias_startup --corner ss,sf,fs --at temp=-40 --at vdd=1.5,1.6,1.7,1.8 --at tramp=1e-5 -j 2
    signoff sim signoff/mirdo.toml bias_restart -j 2

The trim-code table, the return ratios, the input steps, the input dips and
the leakage of MS come from scratch testbenches on the same netlist, not kept
in the project, run with ngspice 45 in batch mode with signoff's start-up
lines and the kit's corner models. They load the cell as ``bias_startup``
does. The trim codes are operating points with ideal gate levels, checked
against the transient at code 000 (25.047 nA against 25.045 nA). The return
ratios before and after the current sense were run on the same bench: a
power-up transient whose end point is given to the operating point as
nodesets, then an AC run with the loop broken at the gates of M30 by a 1 GH
inductor from ``Y`` and a 1 F capacitor from the test source. The dips step
the input from 0 V to 1.9 V or 3.7 V in 100 ns and drop it to 0 V, 0.5 V,
1.0 V, 1.3 V, 1.5 V or 1.7 V for 50 us with 10 us edges, at every corner and
at -40 C, -20 C and 85 C. The trim-code start-ups and the mismatch samples
are the ``bias_startup`` decks that signoff wrote, with the trim gate ties
changed or with ``MC_MM_SWITCH=1`` and seeds 1 to 8.
