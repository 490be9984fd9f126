mirdo datasheet
===============

mirdo is a low-dropout regulator for the always-on domain of a
microcontroller in SKY130. It makes 1.6 V from a 1.9 V to 3.7 V input for
loads of 0 to 100 uA with 30 pF of on-chip decoupling and no external
capacitor, and draws about 2.7 uA. It has no bandgap: its error amplifier is
its reference. An unequal input pair in moderate inversion adds a PTAT
gate-source difference to the VBE of a pnp_05v5, and a divider ratio F scales
that difference to the output. F (5 bits) and the bias resistors R4 and R5 (3 bits)
are trimmed once at 27 C.

Every figure here is from the CI run named in the README's table of
results, with the amplifier core and the trim array extracted from their
layouts and the rest of the regulator from its schematic, at the corners of
the sign-off configuration (tt 3.3 V 27 C; ss, sf, fs 1.9 V -40 C; ff
3.7 V 85 C) and the temperatures and loads of each row, unless another run
is named.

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
     - F trim, two's complement, 0.515% of F a step, -16 (10000) to +15 (01111)
   * - ``TRIM_VB[2:0]``
     - input
     - R4 and R5 trim, two's complement, 6.45% of each a step, -4 (100) to +3 (011)

Trim pins are static levels referred to VSS: high above 1.2 V, low below
0.4 V, and any level up to VIN is tolerated. All zeros is the nominal code, so
the regulator starts untrimmed while the trim registers are in reset. A pin
costs about 20 nA while high. An open pin is pulled low by 3.2 nA to 7.8 nA,
which the pin's driver supplies while it holds the pin high. The pins switch
at 0.65 V to 0.96 V over every corner from -40 C to 85 C (trim_pin bench),
and a pin held at any level between draws at most 80 nA in its trim input.

Electrical characteristics
--------------------------

.. list-table:: Worst case over the five corners unless a condition is given
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
   * - Output, nominal code
     - tt, 3.3 V, 27 C, 0 and 100 uA
     - 1.601 V to 1.607 V
     - 1.52 V to 1.68 V
   * - Output after trim
     - -40 C to 85 C, 1.9 V and 3.7 V, 0 and 100 uA, with mismatch
     - 1.575 V to 1.605 V
     - 1.52 V to 1.68 V
   * - Drift after trim, box method
     - as above
     - 70 ppm/C (tt) to 104 ppm/C (a mismatch sample at sf)
     - 150 ppm/C
   * - Quiescent current
     - tt, 3.3 V, 27 C, no load
     - 2.66 uA
     - 4 uA
   * - Dropout at 100 uA
     - output 2% low, -40 C, 27 C, 85 C
     - 68 mV
     - 300 mV
   * - Phase margin
     - 30 pF, 0 to 100 uA, 1.9 V and 3.7 V, -40 C and 85 C
     - 77.6 deg
     - 45 deg
   * - Unity-gain frequency
     - as above
     - 23 kHz to 67 kHz
     -
   * - Start-up to 2%
     - 0 to 3.3 V in 10 us, 0 and 100 uA, trimmed F code
     - 70 us
     - 100 us
   * - Output peak in start-up
     - as above
     - 1.62 V
     - 1.95 V
   * - Output peak on a 100 uA to 0 release in 1 ns
     - at the corner's input, trimmed F code
     - 1.84 V
     - 1.95 V
   * - Output peak as VIN returns from 1.9 V to 3.7 V at 0.33 V/us
     - 0 and 100 uA, trimmed F code
     - 1.87 V
     - 1.95 V
   * - Restart after an input step, a dip to 1.0 V or an R4 code change
     - 10 uA, -40 C, -20 C, 85 C
     - 70 us, peak 1.87 V
     - 100 us, 1.95 V
   * - PSR at 10 kHz, 100 uA
     - 1.9 V and 3.7 V
     - 7 dB to 15 dB
     - 24 dB (stretch, not met)

Below the input range the regulator switches itself off. With the dropout
deck of the CI run at tt, -40 C and 100 uA, rerun with its input swept on
down to 1.2 V, the bias generator stopped as the input fell through 1.44 V,
the pass gate was then held at the input and the output fell to ground. After
an input dip to 0.5 V or below, the restart can take up to 2.2 ms at sf,
-40 C (see the block notes on the bias generator). Dips that end at 1.0 V or
above restart within the 100 us of the restart row.

Typical curves
--------------

The four curves below come from the schematic before the bias generator
gained its hybrid current (``make plots``, which needs gnuplot), and have not
been redrawn since. The tables above are from the current circuit.

.. figure:: plots/vout_temperature.png

   Output over temperature at the nominal code, tt (``make plots``, schematic).

.. figure:: plots/startup.png

   Start-up from a 0 to 3.3 V ramp of 10 us, tt, 27 C.

.. figure:: plots/loop_gain.png

   Loop gain at the sense port, tt, 27 C, 3.3 V, no load and 100 uA.

.. figure:: plots/line_step.png

   Input from 3.7 V to 1.9 V and back at 0.33 V/us, tt, 27 C.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at ten corners that
the sign-off configuration leaves out (``make crossed``, corners in
``benches/crossed/corners.toml``): slow devices hot and cold, fast devices
at the low input, and every device corner against the opposite corner of the
resistors and capacitors. The regulator's benches keep their own
temperatures, inputs and loads, so for them the corners differ in devices,
resistors and capacitors. bias_startup, trim_pin, trim_steps, ea_balance
and function take the corner's input and temperature as well. The runs used the extracted
core and trim array with the rest schematic, and one run a bench and corner,
without mismatch.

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
corner's input and temperature, and the table gives the worse of each pair. Every F step lay between 0.508%
and 0.534% (trim_steps, limit 0.25% to 0.75%), and dVGS at balance between
141.6 mV and 190.8 mV (ea_balance, limit 131 mV to 203 mV). The startup
peaks stayed at or below 1.649 V.

Untrimmed, the output leaves 1.52 V to 1.68 V, the window that
function_typical holds at tt alone, where the resistors are at the corner
opposite the devices (1.709 V at ss with low resistors, 1.510 V at ff with
high resistors). The trim brings every corner to 1.579 V to 1.603 V. Two things failed on the way:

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

Trimming
--------

The code is chosen once at 27 C, 3.3 V and no load, then held. The no-load
input current is measured at each of the eight R4 codes and fitted as
a + b/(1 + 0.065 k); the R4 code whose bias part b/(1 + 0.065 k) is nearest
its typical value is taken. The F code is then the one whose output is
nearest 1.6 V, and where F runs out of range the next R4 code towards it is
taken. Both steps use only the input current and the output voltage.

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
* Bias. The Vb cell keeps Eq. A1 (a 5 V NMOS in saturation across R4) and
  adds the source-gate voltage of a 5 V PMOS across a second resistor R5, so
  the current holds at the skewed corners sf and fs. Its branches each hold
  one gate-source voltage and a saturation voltage, so it runs from 1.9 V at
  the slow corners. R4 and R5 are res_high_po, whose temperature coefficient
  the simulator keeps; the bias current falls 2.15e-3/K, which sets the flat
  point with F.
* Trim. F is trimmed by five binary segments of 0.515% at the VOUT end of the
  divider, shorted by PMOS switches with their wells on the divider top, so
  no switch sits in a gate path (the paper trimmed R2 with 4 bits, +-20%).
  R4 has 3 bits of 6.45%.
* Output stage. The paper drives the pass gate through a source follower.
  Here, as the specification asks, a common-source 5 V NMOS with a mirrored
  current-source pull-up drives it, Miller-compensated from the output, with
  an input-ramp feed-forward and a falling-input path (see the block notes).
* Adaptive bias. The paper's adaptive bias is later work here.

Simulation and silicon
----------------------

ngspice drops res_xhigh_po's temperature coefficient (-1.47e-3/K). The
coefficient cancels in the divider ratio, but the divider current also flows
in the pnp. With the trim bench's currents at tt (divider 0.272 uA of an
emitter current of 1.686 uA at -40 C, 0.354 uA of 1.439 uA at 85 C), the
coefficient would move the emitter current by -1.4% at -40 C and +2.4% at
85 C, and VBE by -0.3 mV and +0.7 mV. In silicon the output would therefore
tilt by about 1 mV (5 ppm/C) more than simulated. This is an estimate, not a
simulation.
