Bias generator (mirdo_bias)
===========================

``mirdo_bias`` sets ``VB``, the gate voltage of every NMOS current sink in the
regulator, and ``PB``, the gate voltage of every PMOS pull-up. It follows the
self-biased generator of "A 530nA quiescent current low-dropout regulator with
embedded reference for wake-up receivers" (Gao, Jiang, Li, Wang), Appendix A,
Eq. A1, with a second, PMOS-referenced term added to the reference current:

    I = VB / R4 + VSG(MQ) / R5

M29, a 5 V NMOS, holds its gate-source voltage ``VB`` across R4, and MQ, a
5 V PMOS with its gate at ``VSS``, holds its source-gate voltage across R5.
At the skewed corners the two thresholds move in opposite directions, so the
sum varies less from corner to corner than either term. Both resistors are
res_high_po and are trimmed by the same gates. The bias current falls by
2.15e-3 /K at tt and by 2.10e-3 /K to 2.20e-3 /K at the other corners, and the
amplifier's tail, a VB mirror, inherits that coefficient.

The cell draws 260 nA at tt, 3.3 V, 27 C, 14.8 nA of it in the start-up's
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
     - high (input level) shorts the 1-step segments of R4 and R5
   * - ``G1``
     - input
     - high shorts the 2-step segments of R4 and R5
   * - ``G2``
     - input
     - high shorts the 4-step segments of R4 and R5
   * - ``VB``
     - output
     - gate voltage of M29, the NMOS reference device
   * - ``PB``
     - output
     - gate voltage of the PMOS diode MP1, source at ``VIN``
   * - ``XN``
     - output
     - start-up kick, low while the cell is being started

``mirdo_core`` drives ``G0`` from ``tvb0_n``, ``G1`` from ``tvb1_n`` and
``G2`` from ``tvb2``, so pin code 000 gives the nominal R4 and R5.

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
- MP2A to MP2E, five PB units, feed node ``QS``. R5 runs from ``QS`` to
  ``VSS``, and MQ, its gate at ``VSS`` and its body at ``QS``, passes the rest
  of the current into ``VB``, the top of R4.
- MP3A to MP3E, five PB units, feed node ``Y`` against M29A to M29D, four VB
  units with their gates at ``VB``.

MQ carries the current of R4, so ``QS`` sits one source-gate voltage of MQ
above ground. If M29 sinks more than the mirror delivers, ``Y`` falls, M30
conducts less and every PMOS current drops, which lowers ``VB``. The loop
settles where M29 carries the current of MP2, the sum of the currents in R4
and R5. At tt, 3.3 V, 27 C, R4 takes 30.5 nA at ``VB`` = 0.818 V and R5
73.2 nA at ``QS`` = 1.061 V, so the PMOS term is 0.71 of the reference
current.

The PMOS term's share sets how the bias current moves between the skewed
corners, where res_high_po reads 13.8% high and the two thresholds move
apart. A larger share raises sf and lowers fs by about as much (see the
attempts on the untrimmed output at sf). MQ's inversion level sets the
temperature coefficient. W = 1.5 um, L = 10 um gives -2.15e-3 /K at tt, which
centres the regulator's output curve after trim. The coefficient was
-2.3e-3 /K with R4 alone, and an MQ in weaker inversion makes it steeper.

.. list-table:: VB unit at 3.3 V, relative to tt at the same temperature, operating points, from the schematic
   :header-rows: 1

   * - Corner
     - 27 C
     - -40 C
     - Coefficient, -40 C to 85 C
   * - tt
     - 1 (25.05 nA)
     - 1 (28.61 nA)
     - -2.15e-3 /K
   * - ss
     - 0.937
     - 0.934
     - -2.10e-3 /K
   * - sf
     - 0.903
     - 0.903
     - -2.16e-3 /K
   * - fs
     - 0.841
     - 0.843
     - -2.19e-3 /K
   * - ff
     - 1.099
     - 1.103
     - -2.20e-3 /K

With R4 alone the same ratios were 0.934 (ss), 0.805 (sf), 0.934 (fs) and
1.103 (ff) at 27 C, with coefficients from -2.18e-3 /K (fs) to -2.53e-3 /K
(sf) (see the failure note on the bias current low at sf).

``QS`` is highest at sf, -40 C (1.237 V), which leaves MP2 0.66 V at a 1.9 V
input. MQ's source-drain voltage is lowest at fs, 85 C (0.110 V), where taking
another 50 mV from it raises the VB unit by 1.3%. The highest node is ``Y``, one gate-source voltage of the
M30 stack above ground (1.52 V at ss, -40 C), which leaves MP3 0.38 V at a
1.9 V input. The VB unit stays within 1.1% of its 1.9 V value down to a 1.7 V
input at ss, sf and fs, -40 C.

The loop has a positive path as well. The mirror into ``Y`` follows the
current that ``Y`` controls, so at frequencies above the ``VB`` pole (R4 of
26.8 MOhm against the gates on ``VB``) node ``Y`` sees positive feedback. In a
first cut a capacitor at ``Y`` alone needed about 100 pF. Instead CM (2.1 pF)
is a Miller capacitor from ``Y`` to ``VB`` that splits the two poles, and RZ
(1.5 MOhm) in its path puts a zero at 51 kHz and separates ``Y`` from ``VB``
at high frequency. The long M30 stack runs in strong inversion (gm/Id of
3.1 /V at 40 nA against 16.3 /V for M29), which keeps the positive path
small. R4 is 3.4 times its value with the NMOS term alone, which raises the
loop's low-frequency gain by about 6 dB.

Trim of R4 and R5
-----------------

R4 and R5 are each 37 half-step units in series: a base of 23 at the top and
segments of 8, 4 and 2 units at the grounded end, each shorted by a 5 V NMOS
with its source towards ``VSS``. MT0 to MT2 short the segments of R4 and MU0
to MU2 those of R5, with the same gates. Code 000 leaves the base and the
4-step segment, 31 units, 26.8 MOhm for R4 and 14.5 MOhm for R5. A step is
2/31 of each, 6.45%, and the codes span -25.8% to +19.4%. Both terms scale
together, so the trim moves the bias current as it did with R4 alone. The
highest source of a closed switch is 0.26 V (MU2 at code 111, sf, -40 C), so
every switch has at least 1.6 V of gate drive. Its on-resistance there is
5.0 kOhm at fs, -40 C, 1.9 V, 0.5% of an R5 step.

.. list-table:: VB unit against code at tt, 3.3 V, 27 C, from the schematic
   :header-rows: 1

   * - Code
     - Step
     - R4, R5 / nominal
     - VB
     - VB unit
   * - 100
     - -4
     - 0.742
     - 0.838 V
     - 34.45 nA (+37.5%)
   * - 101
     - -3
     - 0.806
     - 0.832 V
     - 31.51 nA (+25.8%)
   * - 110
     - -2
     - 0.871
     - 0.827 V
     - 29.03 nA (+15.9%)
   * - 111
     - -1
     - 0.935
     - 0.822 V
     - 26.90 nA (+7.4%)
   * - 000
     - 0
     - 1
     - 0.818 V
     - 25.05 nA
   * - 001
     - +1
     - 1.065
     - 0.813 V
     - 23.43 nA (-6.4%)
   * - 010
     - +2
     - 1.129
     - 0.810 V
     - 22.01 nA (-12.1%)
   * - 011
     - +3
     - 1.194
     - 0.806 V
     - 20.75 nA (-17.2%)

The percentage steps at fs, -40 C, 1.9 V, at sf, -40 C, 1.9 V and at ff,
85 C, 3.7 V agree with these within 1.0 points. With R4 alone they were
+37.8% to -17.3%.

Start-up
--------

With no current, ``PB`` sits at ``VIN``, ``VB`` at 0 V and ``Y`` near 0 V. The
start-up device MS, a long PMOS from ``VIN`` to ``Y``, pushes ``Y`` up whenever
its gate ``XN`` is low. This charges CM towards its operating voltage, M30
turns on and the mirrors start. ``VB`` rises once MP2 has lifted ``QS`` past
MQ's threshold. MRA and MRB, two PB units, pull ``XN`` to ``VIN`` once the
cell carries current, and MS then leaks 1.3 fA (ff, 85 C, 3.7 V). A kick into
``PB`` instead, or a strong kick with a fast release and no RZ, let the cell
fall back to zero (see the failure note on the bias start-up falling back to
zero).

Two things pull ``XN`` low:

- On power-up from zero, CS holds ``XN`` near ``VSS`` while ``VIN`` rises.
- At any other time, the current sense at node ``S`` does. MR1, a half PB
  unit, pulls ``S`` up against MD, a short NMOS on ``VB`` (W = 10 um,
  L = 1 um). While the cell runs, MD can sink microamperes and ``S`` stays a
  few millivolts above ``VSS``. When the cell's current falls below about
  half its nominal value, ``VB`` has dropped far enough that MR1 wins, ``S``
  rises and MXD pulls ``XN`` to ground until the cell is back. A sense that
  fires near the nominal current re-kicked the cell after every undershoot
  (see the failure note on the bias restart that fired near the cell's own
  current).

The running cell therefore restarts after a collapse whatever the input did
before. The sense costs MR1's current, 14.8 nA at tt, 3.3 V, 27 C, the
start-up's only static current. It needs some current in the PB units to
fire. After an input dip to 0 V or 0.5 V at 1.9 V and -40 C to -20 C the
cell can sit at picoamperes. A dip to 0.5 V takes 0.10 ms to 0.44 ms to
recover at tt, ss and ff, and at sf, -40 C the cell restarts only 0.74 ms
(dip to 0 V) and 2.2 ms (dip to 0.5 V) after the input's return (see the failure
notes on the slow restart after a deep input dip and on the slower restart
with the hybrid bias current). Dips that end at 1.0 V or above restart
within 54 us at every corner and temperature, from 1.9 V and from 3.7 V.

A step from 1.9 V to 3.7 V in 1 us lifts the VB unit by 76% to 95%, and it is
back within 0.2% after 10 us to 32 us (tt, 27 C; ss, 85 C; ff, -40 C). The
same step in 10 us lifts it by 10% to 18%, back within 0.2% after 14 us to
38 us.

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
     - low gm/Id for the gain margin, while ``Y`` stays 0.38 V below a 1.9 V
       input
   * - MP2A to MP2E
     - pfet_g5v0d10v5
     - 1 / 10 um
     - five PB units, about 100 nA into R4 and R5
   * - MQ
     - pfet_g5v0d10v5
     - 1.5 / 10 um
     - inversion level sets the bias current's temperature coefficient;
       L = 6 um and W = 3 um to 4 um gave -2.3e-3 /K, W = 0.5 um -2.0e-3 /K
   * - R1 to R37 (R4)
     - res_high_po
     - 0.35 / 869 um
     - half-step unit, 866 kOhm; with R5 the 31 units set the VB unit to
       25.05 nA at tt, 27 C
   * - R38 to R74 (R5)
     - res_high_po
     - 0.35 / 469 um
     - half-step unit, 467 kOhm; the length ratio to R4 sets the PMOS term's
       share
   * - MT0, MT1, MT2, MU0, MU1, MU2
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
     - phase margin at the slowest corner (sf, 85 C); 2.6 pF gave 5 degrees
       and 1 dB more but slowed the regulator's start-up at sf, 85 C by 13 us
   * - RZ
     - res_high_po
     - 0.35 / 1500 um, 1.5 MOhm
     - zero at 51 kHz, gain margin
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

Cw1 to Cw6 are estimated wire loads of 5 fF on ``VB``, 5 fF on ``PB``, 3 fF on
``Y``, 2 fF on ``XN``, 2 fF on ``S`` and 3 fF on ``QS``. Matched units are
separate instances. R4 and R5 hold 49.5 mm of 0.35 um poly between them,
against 9.3 mm for R4 alone.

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
     - 260 nA
   * - ss, 1.9 V, -40 C
     - 0.938 V
     - 26.61 nA
     - 22.93 nA
     - 280 nA
   * - sf, 1.9 V, -40 C
     - 0.851 V
     - 25.78 nA
     - 22.02 nA
     - 271 nA
   * - fs, 1.9 V, -40 C
     - 0.962 V
     - 24.03 nA
     - 20.75 nA
     - 253 nA
   * - ff, 3.7 V, 85 C
     - 0.707 V
     - 23.99 nA
     - 20.18 nA
     - 248 nA

.. list-table:: Bias at 1.9 V, 85 C, from the schematic
   :header-rows: 1

   * - Corner
     - ``VB``
     - VB unit
     - PB unit
     - Cell current
   * - tt
     - 0.729 V
     - 21.80 nA
     - 18.46 nA
     - 228 nA
   * - ss
     - 0.755 V
     - 20.48 nA
     - 17.39 nA
     - 214 nA
   * - ff
     - 0.707 V
     - 23.91 nA
     - 20.19 nA
     - 249 nA
   * - sf
     - 0.665 V
     - 19.68 nA
     - 16.58 nA
     - 206 nA
   * - fs
     - 0.774 V
     - 18.28 nA
     - 15.54 nA
     - 191 nA

Over all points of the start-up row the VB unit runs from 18.28 nA (fs,
85 C, 1.9 V) to 31.58 nA (ff, -40 C, 3.7 V), against 17.06 nA to 31.87 nA
with R4 alone. From 1.9 V to 3.7 V it changes by 0.5% at most.

At tt, 3.3 V the VB unit is 28.61, 27.30, 25.96, 25.05, 23.79 and 21.87 nA at
-40, -15, 10, 27, 50 and 85 C, nearly linear, so its temperature coefficient
is -2.15e-3 /K of the 27 C value over -40 C to 85 C. ``VB`` falls by
1.47 mV/K and the PB unit by 2.26e-3 /K.

.. list-table:: settle_us of the start-up row, from the schematic
   :header-rows: 1

   * - Corner
     - -40 C, 10 us ramp
     - 85 C, 10 us ramp
     - 1 ms ramp, both temperatures
   * - tt, 3.3 V
     - 19.4 us
     - 42.5 us
     - 0
   * - ss, 1.9 V
     - 26.6 us
     - 43.4 us
     - 0
   * - ff, 3.7 V
     - 14.3 us
     - 36.3 us
     - 0
   * - sf, 1.9 V
     - 21.4 us
     - 54.7 us
     - 0
   * - fs, 1.9 V
     - 24.1 us
     - 37.8 us
     - 0

The specification's limit is 100 us. On the 1 ms ramps the VB unit is within
2% of its final value once the input has passed about 1.7 V. The cell also
starts at every corner and both temperatures with ramps of 1 us, 100 us and
10 ms (settle_us at most 56.9 us, sf, 85 C, 1 us), with ``VIN`` at 1.9 V and
at 3.7 V (at most 61.1 us, sf, 85 C, 3.7 V), and with trim codes 100 and 011
(at most 56.1 us, sf, 85 C, code 011).

In the regulator, the bench ``bias_restart`` (10 uA) steps the input from
0 V to the corner's supply in 100 ns, dips it to 1.0 V for 50 us, and changes
``TRIM_VB`` from 000 to 011 and then to 100 through 10 kohm. The worst
settling of VOUT over -40 C, -20 C and 85 C is listed below, measured from
each event (from the start of the input's return for the dip). Every worst
case is at 85 C.

.. list-table:: bias_restart at each corner, worst of -40 C, -20 C and 85 C, extracted core and trim array, rest schematic
   :header-rows: 1

   * - Corner
     - Step
     - Dip
     - Code 011
     - Code 100
     - Highest VOUT
   * - tt, 3.3 V
     - 47.1 us
     - 31.6 us
     - 23.3 us
     - 24.6 us
     - 1.72 V (dip, -20 C)
   * - ss, 1.9 V
     - 63.7 us
     - 44.0 us
     - 28.3 us
     - 30.4 us
     - 1.71 V (code 100)
   * - ff, 3.7 V
     - 38.4 us
     - 24.2 us
     - 19.0 us
     - 20.3 us
     - 1.86 V (dip)
   * - sf, 1.9 V
     - 70.2 us
     - 51.5 us
     - 27.1 us
     - 29.9 us
     - 1.87 V (dip)
   * - fs, 1.9 V
     - 57.6 us
     - 45.1 us
     - 28.0 us
     - 29.6 us
     - 1.65 V (code 100)

The step's settling is the regulator's own start-up, and the bias generator
is slowest at sf, 85 C. The limits are 100 us and 1.95 V.

Loop stability
--------------

.. list-table:: Return ratio at the gates of M30, from the schematic, code 000 / code 011
   :header-rows: 1

   * - Corner
     - Crossover, code 000
     - Phase margin
     - Gain margin
   * - tt, 3.3 V, 27 C
     - 19.8 kHz
     - 68.2 / 62.4 deg
     - 11.1 / 10.1 dB
   * - tt, 3.3 V, -40 C
     - 26.8 kHz
     - 76.0 / 70.3 deg
     - 11.4 / 11.3 dB
   * - tt, 3.3 V, 85 C
     - 15.6 kHz
     - 62.7 / 56.5 deg
     - 9.8 / 8.5 dB
   * - ss, 1.9 V, -40 C
     - 21.7 kHz
     - 78.3 / 72.9 deg
     - 11.4 / 11.6 dB
   * - ss, 1.9 V, 85 C
     - 12.6 kHz
     - 65.0 / 59.0 deg
     - 10.5 / 9.3 dB
   * - sf, 1.9 V, -40 C
     - 22.4 kHz
     - 78.0 / 72.2 deg
     - 10.8 / 11.0 dB
   * - sf, 1.9 V, 85 C
     - 12.9 kHz
     - 63.5 / 57.1 deg
     - 9.9 / 8.6 dB
   * - fs, 1.9 V, -40 C
     - 21.9 kHz
     - 77.3 / 71.4 deg
     - 11.0 / 11.1 dB
   * - fs, 1.9 V, 85 C
     - 12.6 kHz
     - 62.6 / 56.1 deg
     - 9.7 / 8.4 dB
   * - ff, 3.7 V, -40 C
     - 33.5 kHz
     - 73.5 / 67.9 deg
     - 11.3 / 11.0 dB
   * - ff, 3.7 V, 85 C
     - 19.3 kHz
     - 60.8 / 54.6 deg
     - 9.3 / 7.9 dB

Code 011 is the lowest bias current. Against the cell with R4 alone the
hybrid has 7 to 12 degrees less phase margin and 1 to 3 dB less gain margin
at code 000, from the larger R4 and the distributed capacitance of the
longer resistors.
Eight mismatch samples at tt, 27 C, 10 us ramp, gave VB units of 22.72 nA to
28.03 nA and settle_us of 21.1 us to 25.5 us (23.10 nA to 26.98 nA with R4
alone). MQ's threshold adds to the spread, which the R4 and R5 trim takes
out.

In the regulator, with the core and trim array extracted and the rest schematic: the untrimmed output at 27 C, 3.3 V
(trim bench) is 1.6066 V at tt, 1.6075 V at ss, 1.5724 V at sf, 1.5629 V at
fs and 1.6158 V at ff, against 1.540 V at sf with R4 alone. After trim the
drift is 69.7 ppm/C (tt), 71.5 ppm/C (ss), 77.7 ppm/C (sf), 74.5 ppm/C (fs)
and 70.6 ppm/C (ff). The 20 mismatch samples drift 70.1 ppm/C to
103.5 ppm/C at sf and 71.6 ppm/C to 99.4 ppm/C at tt (limit 150 ppm/C), with
outputs from 1.5766 V to 1.6051 V at sf. The
function bench at sf (1.9 V, -40 C) gives 1.5629 V with no load and 1.5587 V
at 100 uA, and at fs 1.5502 V and 1.5458 V. The quiescent current at tt is
2.664 uA.

Runs
----

The bench figures come from these commands in the project's root, on the
schematic netlist of the cell from ``make build/xschem/mirdo_bias.spice``;
the regulator's benches among them read the drawn core and trim array
extracted::

    signoff sim signoff/mirdo.toml bias_startup --corner tt,ss,ff,sf,fs
    signoff sim signoff/mirdo.toml bias_startup --corner tt --at temp=27 --at tramp=1e-5
    signoff sim signoff/mirdo.toml bias_startup --corner tt,ss,ff,sf,fs --at temp=85 --at vdd=1.9 --at tramp=1e-5
    signoff sim signoff/mirdo.toml bias_startup --corner tt --at temp=-40,-15,10,27,50,85 --at tramp=1e-5
    signoff sim signoff/mirdo.toml bias_startup --corner tt,ss,ff,sf,fs --at temp=-40,85 --at tramp=1e-6,1e-4,1e-2
    signoff sim signoff/mirdo.toml bias_startup --corner tt,ss,ff,sf,fs --at temp=-40,85 --at tramp=1e-5 --at vdd=1.9,3.7
    signoff sim signoff/mirdo.toml bias_startup --corner ss,sf,fs --at temp=-40 --at vdd=1.5,1.6,1.7,1.8,1.9 --at tramp=1e-5
    signoff sim signoff/mirdo.toml bias_startup --corner tt --at temp=27 --at tramp=1e-5 --samples 8
    signoff sim signoff/mirdo.toml bias_restart --corner tt,ss,ff,sf,fs
    signoff sim signoff/mirdo.toml trim --corner tt,ss,ff,sf,fs --samples 0
    signoff sim signoff/mirdo.toml trim --corner sf --samples 20 -j 2
    signoff sim signoff/mirdo.toml trim --corner tt --samples 20 -j 2
    signoff sim signoff/mirdo.toml function --corner sf,fs
    signoff sim signoff/mirdo.toml quiescent --corner tt

The corner ratios, the trim-code table, the node voltages, the branch
currents, the return ratios, the input steps, the input dips, the trim-code
start-ups and the leakage of MS come from scratch testbenches on the same
netlist, not kept in the project, run with ngspice 45 in batch mode with
signoff's start-up lines and the kit's corner models. They load the cell as
``bias_startup`` does. The operating points take nodesets on ``VB``, ``PB``
and ``Y`` and were checked against the transient at code 000 (25.046 nA in
both). The return ratios are AC runs with the loop broken at the gates of
M30 by a 1 GH inductor from ``Y`` and a 1 F capacitor from the test source.
The dips step the input from 0 V to 1.9 V or 3.7 V in 100 ns and drop it to
0 V, 0.5 V, 1.0 V, 1.3 V, 1.5 V or 1.7 V for 50 us with 10 us edges, at every
corner and at -40 C, -20 C and 85 C, with 1 ms to 5 ms runs.
