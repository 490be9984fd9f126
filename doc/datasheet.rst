mirdo datasheet
===============

mirdo is a capless low-dropout regulator for the always-on domain of a
microcontroller in SKY130. It makes 1.6 V from a 1.9 V to 3.7 V input for
loads of 0 to 100 uA, from -40 C to 85 C, and draws 2.66 uA at typical. The
only decoupling is 30 pF on chip at the load, and no external capacitor or
separate bandgap is needed, because the error amplifier is also the
reference. The output is trimmed once at 27 C by a 5-bit F code and a 3-bit
bias code on static pins.

Operation
---------

The error amplifier's input pair is one 5 V NMOS unit against eight equal
units (N = 8) in moderate inversion. At equal branch currents the pair's
gate-source difference dVGS is mostly PTAT, about 170 mV at 27 C. The
feedback divider runs from the output to the emitter of a grounded-base
pnp_05v5, and the pair's gates sit on two fixed taps of it. The loop holds
the tap difference at dVGS, so

    VOUT = VBE + F dVGS,  F = R(VOUT to emitter) / R(upper tap to lower tap)

as in "A 530nA quiescent current low-dropout regulator with embedded
reference for wake-up receivers" (Gao, Jiang, Li, Wang), Appendix B,
Eq. B1. F scales dVGS alone, so the falling VBE is cancelled by the rising
F dVGS. At the nominal code F = 97/18 = 5.39.

.. list-table::
   :header-rows: 1

   * - Block
     - Cells
     - Function
   * - Bias generator
     - ``mirdo_bias``
     - Self-biased reference current VB/R4 + VSG/R5 (a 5 V NMOS and a 5 V
       PMOS term) that falls 2.15e-3/K. It sets the VB and PB units (25 nA
       and 21 nA at tt, 27 C), and its start-up fires whenever the current
       is below about half its value.
   * - Reference error amplifier
     - ``mirdo_ea_core``, ``mirdo_vbe``
     - The 1:8 pair in a 3 x 3 common-centroid array with a 200 nA tail, and
       the pnp, fed 1.25 uA from the output.
   * - Gate driver
     - ``mirdo_driver``
     - Common-source 5 V NMOS pull-down with a mirrored PMOS current-source
       pull-up, Miller-compensated from the output (2.5 pF, 280 kohm). It
       adds an input-ramp feed-forward, a falling-input path, a start-up
       pull-down and a pass-gate hold while the bias is off.
   * - Pass device and divider
     - ``mirdo_pass``, ``mirdo_trim``, ``mirdo_trim_in``
     - 5 V PMOS pass device of W 200 um, L 0.5 um. The divider has 106
       res_xhigh_po units, with five binary F segments at the output end
       shorted by PMOS switches. Each trim pin has an input stage of its own.

The amplifier core and the trim array are drawn in Magic and simulated from
their extracted netlists (capacitance only). The block notes describe each
cell.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``VIN``
     - supply
     - 1.9 V to 3.7 V
   * - ``VOUT``
     - output
     - 1.6 V, 0 to 100 uA, 30 pF on-chip load
   * - ``VSS``
     - ground
     -
   * - ``TRIM_F[4:0]``
     - input
     - F code, two's complement, -16 (10000) to +15 (01111), 0.515% of F a
       step. A higher code raises VOUT.
   * - ``TRIM_VB[2:0]``
     - input
     - Bias code, two's complement, -4 (100) to +3 (011), 6.45% of R4 and
       R5 a step. A higher code lowers the bias current.

The trim pins are static logic levels referred to ``VSS``. A pin reads high
above 1.2 V and low below 0.4 V, and any level up to ``VIN`` is tolerated.
All zeros is the nominal code, so the regulator starts untrimmed while the
trim registers are in reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Input voltage
     - 1.9 V to 3.7 V
   * - Load current
     - 0 to 100 uA
   * - Load capacitance
     - 30 pF on chip, no external capacitor
   * - Temperature
     - -40 C to 85 C
   * - Trim pin level
     - below 0.4 V (low), 1.2 V to ``VIN`` (high)

Electrical characteristics
--------------------------

Every figure in the table below comes from the CI run on commit 45b1852
(``signoff run signoff/mirdo.toml``), which gave the same figures as the run
on 7cf1014, unless the source column names another run. The regulator ran
with mirdo_ea_core and mirdo_trim extracted from their layouts and the other
cells from their schematics ("extracted core and trim array, rest
schematic"). The corners are tt (3.3 V, 27 C), ss, sf and fs (1.9 V, -40 C)
and ff (3.7 V, 85 C), and each row also sweeps its own temperatures, inputs
and loads. A value is the worst over those unless a condition narrows it.
The source column names the bench, and "CI" that run. The runs of
``make plots`` use the same netlists. The limits are the specification's,
except those marked (own), which are the project's.

.. list-table::
   :header-rows: 1
   :widths: 22 26 22 14 16

   * - Parameter
     - Condition
     - Value
     - Limit
     - Source
   * - Output, nominal code
     - tt, 3.3 V, 27 C, 0 and 100 uA
     - 1.6066 V, 1.6012 V
     - 1.52 V to 1.68 V
     - CI, function
   * - Output before trim
     - 27 C, 3.3 V, no load, five corners
     - 1.5629 V (fs) to 1.6158 V (ff)
     - reported
     - CI, trim
   * - Output before trim, sigma
     - tt, 20 mismatch samples
     - 17.9 mV
     - reported
     - CI, trim
   * - Output after trim
     - -40 C to 85 C, 1.9 V and 3.7 V, 0 and 100 uA, five corners and 20
       mismatch samples at tt and sf
     - 1.5754 V to 1.6051 V
     - 1.52 V to 1.68 V
     - CI, trim
   * - Drift after trim, box method
     - as above, five corners
     - 69.7 ppm/C (tt) to 77.7 ppm/C (sf)
     - 150 ppm/C
     - CI, trim
   * - Drift after trim, box method
     - as above, 20 mismatch samples at tt and at sf
     - 99.4 ppm/C (tt), 103.5 ppm/C (sf)
     - 150 ppm/C (60 ppm/C stretch, not met)
     - CI, trim
   * - Load regulation, 0 to 100 uA
     - 25 C, 1.9 V and 3.7 V, five corners, trimmed codes
     - -5.2 mV to -5.8 mV
     -
     - ``make plots`` on 99b217f, trim sweeps
   * - Line regulation, 1.9 V to 3.7 V
     - -40 C to 85 C, 0 and 100 uA, five corners, trimmed codes
     - -3.1 mV (sf) to +2.7 mV (fs)
     -
     - ``make plots`` on 99b217f, trim sweeps
   * - Quiescent current
     - tt, 3.3 V, 27 C, no load
     - 2.664 uA
     - 4 uA
     - CI, quiescent
   * - Quiescent current
     - five corners, no load
     - 2.457 uA to 2.706 uA
     - reported
     - CI, quiescent
   * - Dropout at 100 uA
     - output 2% low, -40 C, 27 C and 85 C
     - 68.2 mV (fs, -40 C)
     - 300 mV
     - CI, dropout
   * - Phase margin
     - 30 pF, 0, 10 uA and 100 uA, 1.9 V and 3.7 V, -40 C and 85 C
     - 77.6 deg (ff, 85 C, 3.7 V, no load)
     - 45 deg
     - CI, loop
   * - Unity-gain frequency
     - as above
     - 23 kHz to 67 kHz
     -
     - CI, loop
   * - Start-up to 2% of final
     - 0 to 3.3 V in 10 us, 0 and 100 uA, -40 C and 85 C, trimmed F code
     - 69.8 us (sf, 85 C, 100 uA)
     - 100 us
     - CI, startup
   * - Output peak in start-up
     - as above
     - 1.620 V (ff, 85 C, no load)
     - 1.95 V (own)
     - CI, startup
   * - Bias generator start-up
     - 10 us and 1 ms ramps, -40 C and 85 C
     - 54.7 us (sf, 85 C, 10 us ramp)
     - 100 us
     - CI, bias_startup
   * - Output peak on a load release
     - 100 uA to 0 in 1 ns, -40 C and 85 C, trimmed F code
     - 1.837 V (tt, 85 C)
     - 1.95 V (own)
     - CI, load_release
   * - Output droop on a load step
     - 0 to 100 uA in 1 ns, tt, 3.3 V, 27 C, trimmed F code
     - 341 mV, to 1.261 V
     - none
     - ``make plots`` on 99b217f
   * - Output peak on an input step
     - 1.9 V to 3.7 V at 0.33 V/us, 0 and 100 uA, -40 C and 85 C, trimmed F
       code
     - 1.870 V (sf, 85 C, 100 uA)
     - 1.95 V (own)
     - CI, line_step
   * - Restart after an input step, a dip to 1.0 V or a bias code change
     - 10 uA, -40 C, -20 C and 85 C
     - 70.2 us, peak 1.872 V (sf, 85 C)
     - 100 us, 1.95 V (own)
     - CI, bias_restart
   * - PSR at 10 kHz, 100 uA
     - 10 mV tone, 1.9 V and 3.7 V, -40 C and 85 C
     - 7.0 dB (fs, 85 C, 1.9 V) to 15.2 dB
     - 24 dB (stretch, not met)
     - CI, psr
   * - PSR at 10 kHz
     - ac analysis, tt, 3.3 V, 27 C, 0 and 100 uA
     - 10.9 dB, 11.1 dB
     -
     - ``make plots`` on 99b217f
   * - F trim step
     - every code, 1.9 V, -40 C, sf and fs
     - 0.506% to 0.535%
     - 0.25% to 0.75% (own)
     - CI, codes
   * - Trim pin supply current, peak
     - pin swept from 0 to ``VIN`` and back, -40 C, 27 C and 85 C
     - 79.6 nA (ff, -40 C)
     - 100 nA (own)
     - CI, trim_pin

The behavioural model agrees with the transistors within 2.0 mV to 2.7 mV
over temperature, both inputs and both loads at every corner (model_agreement,
limit 10 mV; see Behavioural model below).

Trimming
--------

The code is chosen once in production test at 27 C, 3.3 V and no load, and
then held by the domain's registers across temperature, input and load. Only
the input current and the output voltage are measured. The trim bench
follows this procedure on every corner and mismatch sample, with operating
points in place of settled measurements.

1. Power ``VIN`` at 3.3 V with no load and every trim pin low. Drive the pins
   from supplies of the tester's own, so that the current into ``VIN``
   holds no pin drive current. A high pin must be between 1.2 V and ``VIN``,
   a low pin below 0.4 V.
2. With ``TRIM_F`` at 00000, set each of the eight ``TRIM_VB`` codes k from
   -4 to +3 and measure the input current I(k) and VOUT once the output has
   settled. A bias code change settles within 100 us (bias_restart row).
3. Fit I(k) = a + b x(k) by least squares, with x(k) = 1 / (1 + 0.065 k).
   Take the bias code whose bias part b x(k) is nearest 2.679 uA.
4. At that bias code, find the ``TRIM_F`` code whose VOUT is nearest
   1.6 V. VOUT rises with the F code by about 4.7 mV a step, so a bisection
   of seven measurements finds it.
5. If the code found is -16 or +15 and VOUT is still more than half a step
   from 1.6 V, step the bias code by one toward 1.6 V and repeat step 4.
   The direction is the sign of the slope of VOUT against the bias code in
   step 2. Keep the pair of codes whose VOUT is nearest 1.6 V.
6. Store both codes in the trim registers.

A code can change while the regulator runs. An F code change acts once the
trim input has charged its switch gate, 21 us to 25 us at tt, 27 C and ff,
-40 C (trim input note, schematic). A bias code change restarts the bias
generator, which the bias_restart row holds to 100 us and 1.95 V.

.. list-table:: Codes chosen at each corner (``make plots`` on 99b217f, trim bench, extracted core and trim array, rest schematic)
   :header-rows: 1

   * - Corner
     - ``TRIM_F``
     - ``TRIM_VB``
     - VOUT at 27 C, 3.3 V, no load
     - Before trim
   * - tt
     - -1 (11111)
     - 0 (000)
     - 1.6018 V
     - 1.6066 V
   * - ss
     - -6 (11010)
     - -1 (111)
     - 1.6014 V
     - 1.6075 V
   * - ff
     - +5 (00101)
     - +2 (010)
     - 1.5983 V
     - 1.6158 V
   * - sf
     - -4 (11100)
     - -2 (110)
     - 1.5985 V
     - 1.5724 V
   * - fs
     - -1 (11111)
     - -2 (110)
     - 1.6021 V
     - 1.5629 V

Every corner ends within half an F step (about 2.4 mV) of 1.6 V.

Typical curves
--------------

Every curve comes from ``make plots`` on commit 99b217f
(``doc/plots/plots.tcl``), with mirdo_ea_core and mirdo_trim extracted and
the rest schematic, at the corner in its title. The script first runs
``signoff sim signoff/mirdo.toml trim --corner C --samples 0`` at each corner
and then simulates with the corner header, the cell netlists and the
start-up file of that run, at the codes that it chose. No curve includes
mismatch. The transients, the supply rejection and the F codes were run only
at the corners named, and no curve was drawn from the schematic alone or
from the model.

.. figure:: plots/vout_temperature_tt.png

   Output over temperature after trim, tt, 1.9 V and 3.7 V, 0 and 100 uA.
   From ``make plots`` on 99b217f, extracted core and trim array, rest
   schematic.

.. figure:: plots/vout_temperature_ss.png

   Output over temperature after trim, ss. From ``make plots`` on 99b217f,
   extracted core and trim array, rest schematic.

.. figure:: plots/vout_temperature_ff.png

   Output over temperature after trim, ff. From ``make plots`` on 99b217f,
   extracted core and trim array, rest schematic.

.. figure:: plots/vout_temperature_sf.png

   Output over temperature after trim, sf. From ``make plots`` on 99b217f,
   extracted core and trim array, rest schematic.

.. figure:: plots/vout_temperature_fs.png

   Output over temperature after trim, fs. From ``make plots`` on 99b217f,
   extracted core and trim array, rest schematic.

The sweeps repeat those of the trim bench with the same operating-point
procedure, and at every corner their lowest and highest points agree with the
trim run's ``vout_min`` and ``vout_max`` within 0.1 mV. In their data each
curve bows by 12.7 mV to 15.4 mV over the range, 100 uA of load lowers the
output by 5.2 mV to 5.8 mV at 25 C, and the step from 1.9 V to 3.7 V moves
it by -3.1 mV (sf) to +2.7 mV (fs).

.. figure:: plots/trim_codes.png

   Output over the 32 F codes at 27 C, 3.3 V and no load, tt (bias code 0)
   and sf (bias code -2), with the chosen code marked. From ``make plots``
   on 99b217f, extracted core and trim array, rest schematic.

.. figure:: plots/startup.png

   Start-up from a 0 to 3.3 V ramp of 10 us, tt, 27 C, trimmed F code, with
   the startup bench's deck. The output reaches 2% of its final value after
   40.1 us with no load and 46.0 us at 100 uA. From ``make plots`` on
   99b217f, extracted core and trim array, rest schematic.

.. figure:: plots/loop_gain.png

   Loop gain and phase at the sense port by Middlebrook's two injections,
   with the loop bench's deck at the nominal code, at tt (27 C, 3.3 V) and
   at ff (85 C, 3.7 V), the corner of least phase margin. The phase margin
   is 82.0 deg and 97.3 deg at tt and 77.6 deg and 92.2 deg at ff (no load
   and 100 uA), and the gain crosses 0 dB at 36 kHz to 41 kHz. From
   ``make plots`` on 99b217f, extracted core and trim array, rest
   schematic.

.. figure:: plots/psr.png

   Supply rejection from an ac analysis, with the ac source on the 3.3 V
   input source behind its 1 ohm and the rejection referred to ``VIN``, tt,
   27 C, trimmed code. At 10 kHz it is 10.9 dB with no load and 11.1 dB at
   100 uA. Near 50 kHz, just above the loop's crossover, it falls to about
   0 dB. From ``make plots`` on 99b217f, extracted core and trim array,
   rest schematic.

.. figure:: plots/line_step.png

   Input from 3.7 V to 1.9 V and back at 0.33 V/us, tt, 27 C, trimmed F
   code, with the line_step bench's deck. The output rises to 1.795 V with
   no load and falls to 1.360 V at 100 uA, below 1.52 V for about 0.8 us at
   the start of the falling ramp. From ``make plots`` on 99b217f, extracted
   core and trim array, rest schematic.

.. figure:: plots/load_step.png

   Load from 100 uA to 0 at 150 us and back at 300 us with 1 ns edges, tt,
   27 C, 3.3 V, trimmed F code, with the load_release bench's deck. On the
   release the output rises 223 mV to 1.820 V and is back within 2% after
   7.5 us. On the step back to 100 uA it falls 341 mV to 1.261 V, 0.12 us
   after the edge, and is back within 2% after 9.8 us. From ``make plots``
   on 99b217f, extracted core and trim array, rest schematic.

.. figure:: plots/mirdo_ea_core_layout.png
   :width: 640px

   The drawn amplifier core, from the GDS of ``make layout``, drawn by
   ``make layout-plots``.

.. figure:: plots/mirdo_trim_layout.png
   :width: 360px

   The drawn divider and trim array, from the GDS of ``make layout``, drawn
   by ``make layout-plots``.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at ten corners that
the sign-off configuration leaves out (``make crossed``, corners in
``benches/crossed/corners.toml``): slow devices hot and cold, fast devices
at the low input, and every device corner against the opposite corner of the
resistors and capacitors. The regulator's benches keep their own
temperatures, inputs and loads, so for them the corners differ in devices,
resistors and capacitors. bias_startup, trim_pin, trim_steps, ea_balance
and function take the corner's input and temperature as well. The runs used
the extracted core and trim array with the rest schematic, and one run a
bench and corner, without mismatch.

.. list-table:: Worst figure at each crossed corner (``make crossed``, extracted core and trim array, rest schematic)
   :header-rows: 1

   * - Corner
     - Untrimmed, 27 C
     - After trim
     - Drift
     - Start-up
     - Phase margin
     - Bias start-up
     - Trim pin
   * - ss, high R and C
     - 1.608 V
     - 1.582 V to 1.602 V
     - 71.5 ppm/C
     - 65.9 us
     - 80.4 deg
     - 53.6 us
     - 68.2 nA
   * - ss, low R and C
     - 1.709 V
     - 1.581 V to 1.602 V
     - 77.8 ppm/C
     - 43.2 us
     - 79.1 deg
     - 29.9 us
     - 74.7 nA
   * - ff, low R and C
     - 1.616 V
     - 1.579 V to 1.599 V
     - 70.6 ppm/C
     - 48.4 us
     - 77.6 deg
     - 28.7 us
     - 69.7 nA
   * - ff, high R and C
     - 1.532 V
     - 1.582 V to 1.602 V
     - 70.6 ppm/C
     - 74.1 us
     - 78.9 deg
     - 69.3 us
     - 59.0 nA
   * - sf, low R and C
     - 1.666 V
     - 1.579 V to 1.600 V
     - 75.5 ppm/C
     - 45.1 us
     - 78.7 deg
     - 32.8 us
     - 73.3 nA
   * - sf, high R and C
     - 1.572 V
     - 1.580 V to 1.601 V
     - 77.7 ppm/C
     - 69.8 us
     - 79.9 deg
     - 54.7 us
     - 56.6 nA
   * - fs, low R and C
     - 1.654 V
     - 1.581 V to 1.602 V
     - 75.6 ppm/C
     - 42.6 us
     - 78.1 deg
     - 24.3 us
     - 71.1 nA
   * - fs, high R and C
     - 1.563 V
     - 1.582 V to 1.603 V
     - 74.5 ppm/C
     - 69.0 us
     - 79.3 deg
     - 37.8 us
     - 52.7 nA

The two ss corners at 3.7 V, -40 C and at 1.9 V, 85 C, and the two ff
corners at 1.9 V, 85 C and -40 C, differ only in the benches that take the
corner's input and temperature, and the table gives the worse of each pair.
Every F step lay between 0.508% and 0.534% (trim_steps, limit 0.25% to
0.75%), and dVGS at balance between 141.6 mV and 190.8 mV (ea_balance, limit
131 mV to 203 mV). The start-up peaks stayed at or below 1.649 V.

Untrimmed, the output leaves 1.52 V to 1.68 V, the window that
function_typical holds at tt alone, where the resistors are at the corner
opposite the devices (1.709 V at ss with low resistors, 1.510 V at ff with
high resistors). The trim brings every corner to 1.579 V to 1.603 V. Two
things failed on the way:

* The function bench's operating point landed on a false solution at sf with
  low resistors (1.831 V at 100 uA) and found none at fs, 85 C and at ff,
  1.9 V, 85 C. The bench now starts its operating point from a settled
  power-up, and every point converged after that change (1.510 V to
  1.686 V untrimmed, at the corner's input and temperature, 0 and 100 uA).
* An intermediate bias generator with a 2.6 pF CM took 107.5 us for the
  bias start-up at ff with high resistors (limit 100 us). CM is 2.1 pF, and
  the figure is 69.3 us.

With the final circuit no row of these benches is missed at a crossed
corner.

Limitations
-----------

Load steps
~~~~~~~~~~

The regulator has no adaptive bias, so a fast load step is carried by the
30 pF alone until the loop, with a crossover near 40 kHz, catches up. A
step from 0 to 100 uA in 1 ns takes the output 341 mV down to 1.261 V at
tt, 27 C, well outside 1.52 V to 1.68 V, and it is back within 2% after
9.8 us (``make plots`` on 99b217f, extracted core and trim array, rest
schematic). The release from 100 uA to 0 raises it by 223 mV at 27 C and
to 1.837 V at 85 C (load_release_peak). No row holds the droop. Only the
1 ns edge at tt, 27 C was simulated, so the droop at slower edges and at
other corners is not known. A domain whose load steps by tens of
microamperes in less than the loop's response must tolerate the dip or
carry decoupling of its own. The adaptive bias of the paper is later work.

Input steps
~~~~~~~~~~~

At the start of a fall of the input from 3.7 V to 1.9 V at 0.33 V/us the
output dips. At tt, 27 C and 100 uA it falls to 1.360 V and stays below
1.52 V for about 0.8 us (``make plots`` on 99b217f, extracted core and trim
array, rest schematic). The line_step bench prints this dip at every
corner, but no row holds it.

Trim pins
~~~~~~~~~

Each trim pin drives the gate of a long 5 V NMOS against a 20 nA pull-up,
and is held low by a pull-down of 3.2 nA to 7.8 nA from the bias, which the
pin's driver supplies while it holds the pin high. An open pin therefore
reads low once the bias generator runs. The pull-down and the input stage are
defined only once the bias runs, so the codes in the first part of a
start-up are not those of the pins. A pin costs about 20 nA from ``VIN``
while high. The pins switch at 0.65 V to 0.96 V over every corner from
-40 C to 85 C (trim_pin bench), and a pin held at any level between 0.4 V
and 1.2 V draws at most 80 nA in its input stage. A pin must therefore not
be left at an intermediate level for long, because each one adds up to
four times its high-level current to the quiescent current.

Temperature coefficient of the divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice drops res_xhigh_po's temperature coefficient (-1.47e-3/K in the
kit's model card), so every simulated figure assumes a divider without
one. The coefficient cancels in the ratio F, but the divider current also
flows in the pnp. With the currents of the trim run at tt in ``make plots``
on 99b217f (divider 0.271 uA of an emitter current of 1.676 uA at -40 C,
0.355 uA of 1.453 uA at 85 C, 3.3 V, no load), the coefficient would move
the emitter current by -1.4% at -40 C and +2.3% at 85 C, and VBE by
-0.3 mV and +0.7 mV. In silicon the output would
therefore tilt by about 1 mV (5 ppm/C) more than simulated. This is an
estimate, not a simulation. R4, R5 and the compensation resistor are
res_high_po, whose coefficient the simulator keeps.

Input below range
~~~~~~~~~~~~~~~~~

On a falling input the regulator switches itself off below the input range.
With the dropout deck of the CI run at tt, -40 C and 100 uA, rerun with its
input swept on down to 1.2 V, the bias generator stopped as the input fell
through 1.44 V. The pass gate was then held at the input and the output fell
to ground.

On a slowly rising input the output follows the input from the moment the
bias generator starts until the loop takes over, below 1.9 V of input, and
can exceed 1.68 V (10 ms ramp at sf, -40 C). A domain supplied during a slow
power-up must tolerate its supply at the input level until then.

Deep input dips
~~~~~~~~~~~~~~~

Dips of the input that end at 1.0 V or above restart within the 100 us of
the restart row. After a dip to 0.5 V or below, the bias generator can sit
at picoamperes until its current sense fires, and until then the pass gate
is held at the input and the output stays near 0 V. In the regulator at sf,
-40 C, 1.9 V the bias generator restarted 190 us after the return from a
0 V dip. The cell on its own (schematic) took up to 2.2 ms after a 0.5 V
dip and 0.74 ms after a 0 V dip at sf, -40 C. No row holds dips below
1.0 V.

Stretch rows not met
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Stretch limit
     - Best figure (CI run on 45b1852)
   * - drift_stretch, drift_stretch_mismatch
     - 60 ppm/C
     - 69.7 ppm/C (tt) to 77.7 ppm/C (sf) at the corners, 103.5 ppm/C for
       the worst mismatch sample (sf)
   * - psr_stretch
     - 24 dB at 10 kHz, 100 uA
     - 7.0 dB at fs, 85 C, 1.9 V

The drift left after trim is mostly curvature of VBE + F dVGS, about
73 ppm/C for the pair, pnp and divider alone (characterise bench), which a
trim of F cannot remove. The rejection at 10 kHz follows the loop gain
there, and with no output capacitor beyond the 30 pF load it can be raised
only by a higher crossover frequency. The attempts are in "Drift after
trim, stretch (60 ppm/C)" and "PSR at 10 kHz and 100 uA, stretch (24 dB)".

Changes from the 180 nm design
------------------------------

The technique is that of "A 530nA quiescent current low-dropout regulator
with embedded reference for wake-up receivers" (Gao, Jiang, Li, Wang),
Appendices A to D. The following changed for SKY130 and for this
specification.

* Devices. Every MOS is a 5 V g5v0d10v5 device, because every node can reach
  the input during start-up or an overshoot. The 5 V NMOS has a threshold
  near 0.8 V plus body effect, against 0.45 V for the 180 nm 1.8 V device,
  so the taps sit near 1.45 V instead of near VBE.
* Pair ratio and F. The pair is one unit against eight (N = 8, the paper's
  N = 2) in a 3 x 3 common-centroid array. The 5 V NMOS has a slope factor
  near 2 at the pair's source voltage, so dVGS is about 170 mV and F is 5.39,
  against 35 in the paper. A small F keeps the pair's offset small at the
  output.
* Bias. The bias cell keeps Eq. A1 (a 5 V NMOS in saturation across R4) and
  adds the source-gate voltage of a 5 V PMOS across a second resistor R5.
  At sf and fs the two thresholds move in opposite directions, so the hybrid
  current holds better across the skewed corners than VGS/R4 alone, which
  read 19% low at sf and left that corner 60 mV low before trim. Each branch
  holds one gate-source voltage and a saturation voltage, so the cell runs
  from 1.9 V at the slow corners. R4 and R5 are res_high_po, whose
  temperature coefficient the simulator keeps. The current falls
  2.15e-3/K, which with F sets the flat point of the output.
* Trim steps. F is trimmed by five binary segments of 0.515% at the output
  end of the divider, shorted by PMOS switches with their wells on the
  divider top, so no switch sits in a gate path (the paper trimmed R2 with
  4 bits, +-20%). The range is -8.2% to +7.7%. R4 and R5 have 3 bits of
  6.45%, trimmed together, which extend the range where F runs out.
* Driver and feed-forward. The paper drives the pass gate through a source
  follower. Here, as the specification asks, a common-source 5 V NMOS with a
  mirrored current-source pull-up drives it, Miller-compensated from the
  output, so the amplifier and driver act as one transconductor into the
  pass gate. Without a capacitor at the output the loop cannot slew the gate
  with a 0.33 V/us input ramp, so a 1.15 pF capacitor feeds the input ramp
  into the gate through a PMOS mirror, and a follower clamp with a second
  mirror pulls the gate down on a falling input. A hold device keeps the
  pass gate at the input while the bias is off, and a pull-down of twelve
  VB units brings it down at start-up until the pair conducts.
* Adaptive bias. The paper's adaptive bias is later work here, and its
  absence sets the load-step droop above.

Behavioural model
-----------------

``model/mirdo.va`` is a Verilog-A model for OpenVAF with the pins of
``mirdo`` in the same order. ``make model`` compiles it to
``build/model/mirdo.osdi``, which ngspice loads with ``osdi`` in its start-up
file. It gives the regulated output over temperature, input, load and both
trim codes, the dropout region, and the current drawn from the input:

    VOUT = min(VBE(T) + F(code) dVGS(T) - load and line terms, VIN - r_pass ILOAD)

where the minimum is a smooth one and VBE(T) and dVGS(T) are quadratics in
temperature. Every parameter is an instance parameter whose default is the
tt fit. The model bench fits the parameters at each corner from
``mirdo_vbe``, ``mirdo_ea_core`` and ``mirdo_trim`` simulated alone (biased by
``mirdo_bias``) and from the whole regulator at 27 C, then compares the
model with the transistor regulator from -40 C to 85 C at 1.9 V and 3.7 V, 0
and 100 uA, at the F code nearest 1.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest error over temperature
     - Dropout at 100 uA, model / transistors
   * - tt
     - 2.02 mV
     - 12.9 mV / 13.2 mV
   * - ss
     - 2.22 mV
     - 41.8 mV / 41.5 mV
   * - ff
     - 2.05 mV
     - 11.1 mV / 11.2 mV
   * - sf
     - 2.68 mV
     - 14.4 mV / 14.2 mV
   * - fs
     - 2.20 mV
     - 17.6 mV / 17.4 mV

The figures are from ``signoff sim signoff/mirdo.toml model --corner C`` on
commit b49616a (extracted core and trim array, rest schematic). The largest
error is at 100 uA and -40 C at every corner. The dropout figures are at
27 C. The model's dropout terms are fitted at 27 C only, so the dropout
bench's worst case (fs, -40 C) is outside what the model describes, and the
model does not follow the regulator below 1.525 V of input, where the bias
generator stops. It has no dynamics: start-up, loop gain, supply rejection
and transients must be taken from the transistor circuit. The block note on
the behavioural model gives the equations, every parameter with its tt value,
and the testbench.
