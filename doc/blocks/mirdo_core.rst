Reference amplifier, driver and output (mirdo_core)
===================================================

``mirdo_core`` holds the regulator's loop. The divider (``mirdo_trim``) runs
from the sense point to the emitter of a grounded-base pnp (``mirdo_vbe``),
and the error amplifier (``mirdo_ea_core``) compares its two taps with an
unequal input pair. The pair's gate-source difference dVGS is mostly PTAT,
and the loop holds the tap difference at dVGS, so

    VOUT = VBE + F dVGS,  F = R(SENSE to emitter) / R(TAPU to TAPL)

as in "A 530nA quiescent current low-dropout regulator with embedded
reference for wake-up receivers" (Gao, Jiang, Li, Wang), Appendix B, Eq. B1.
F scales dVGS alone, so VBE enters once. The amplifier drives a common-source
NMOS pull-down and a PMOS current-source pull-up (``mirdo_driver``) on the gate
of a 5 V PMOS pass device (``mirdo_pass``), Miller-compensated from the
output.

``SENSE`` is the divider top and the supply of the pnp's emitter current. In
``mirdo`` it is tied to ``VOUT``; the loop bench breaks the loop there, which
opens every path from the output back to the taps.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VIN``
     - supply
     - 1.9 V to 3.7 V input
   * - ``VOUT``
     - output
     - 1.6 V, 0 to 100 uA, with 30 pF on-chip load
   * - ``SENSE``
     - input
     - divider top and pnp feed; ``VOUT`` in ``mirdo``
   * - ``VSS``
     - ground
     -
   * - ``TRIM_F0`` to ``TRIM_F4``
     - input
     - F trim, two's complement, about 0.5% of F a step
   * - ``TRIM_VB0`` to ``TRIM_VB2``
     - input
     - R4 trim, two's complement, 6.45% of R4 a step

Choice of F, inversion level and tail coefficient
-------------------------------------------------

The characterise bench holds one pair unit against eight at equal currents,
with the tail following the bias generator's coefficient, and the pnp at its
emitter current. It finds the F that makes VBE + F dVGS flat at 27 C and the
output at that F.

.. list-table:: characterise bench, tt, schematic (``signoff sim signoff/mirdo.toml characterise --corner tt``, with ``--at`` for the neighbours)
   :header-rows: 1

   * - Unit W / L
     - Tail at 27 C
     - dVGS at 27 C
     - F for zero slope
     - VOUT at that F
     - Box over -40 C to 85 C
   * - 1 um / 20 um
     - 200 nA, -2.3e-3/K
     - 168.8 mV
     - 5.62
     - 1.639 V
     - 73 ppm/C
   * - 2 um / 20 um
     - 200 nA, -2.3e-3/K
     - 133.9 mV
     - 5.76
     - 1.463 V
     - 58 ppm/C
   * - 1 um / 20 um
     - 400 nA, -2.3e-3/K
     - 219.5 mV
     - 5.02
     - 1.792 V
     - 89 ppm/C

In weak inversion dVGS is n UT ln 8 with n near 2 for this device at the
pair's source voltage (about 108 mV at 27 C), which with a flat output puts
VOUT near 1.30 V. The 1.6 V output needs the moderate-inversion part of dVGS,
and a tail current that falls with temperature keeps that part from rising
as fast as the PTAT part. The bias generator gave -2.3e-3/K when its
current was Vb/R4 alone (Vb falling 1.48 mV/K and R4 rising), the
coefficient of this table and of the characterise bench. The hybrid current
of the bias generator falls 2.15e-3/K, which moved the zero-slope point
slightly and brought the drift after trim at tt from 90.4 ppm/C to
69.7 ppm/C (trim bench, extracted core and trim array, rest schematic). A unit of W 1 um, L 20 um at
a 200 nA tail puts the zero-slope output near 1.64 V with F = 5.62. In the
whole regulator the level is higher by a few tens of millivolts (the loop's
current ratio and the pnp's bias), so F0 = 97/18 = 5.39 is used. It centres
tt at 1.607 V at no load (function bench) with a slope of a few ppm/C at 27 C.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - M1, M2A to M2H
     - nfet W 1 um, L 20 um, one and eight units
     - unit area for 1.9 mV sigma of the pair, inversion level for 1.6 V
   * - MD1 to MD16
     - nfet W 1 um, L 20 um, all terminals on VSS
     - ring of dummies around the 3 x 3 array
   * - MT1 to MT8
     - nfet W 1 um, L 8 um (VB units)
     - 200 nA tail with the bias generator's coefficient
   * - MP1, MP2, MP3
     - pfet W 20 um, L 4 um
     - weak inversion, so the pair keeps 384 mV at sf, -40 C, 1.9 V; 4 um
       avoids the kit's body current of the 2 um bin at ff
   * - MP2C, MP3C
     - pfet W 20 um, L 4 um
     - cascodes that take the input swing off the node-a mirror
   * - MVC, MVCS
     - pfet W 1 um, L 20 um on a VB unit
     - cascode gate about 0.2 V below the loads' gates
   * - MNA + MNAT
     - nfet W 2 um, L 20 um under W 20 um, L 2 um
     - self-cascoded diode matching the pull-down units
   * - MU1 to MU3
     - pfet W 20 um, L 4 um
     - pull-up, three M1-side units: Ip = 300 nA
   * - MD1 to MD3 + MDT1 to MDT3
     - as MNA + MNAT
     - pull-down, three node-a units
   * - CC, RC
     - cap_mim_m3_1 35 um x 35 um (2.5 pF), res_high_po W 0.35 um, L 300 um
     - unity-gain frequency 29 kHz to 68 kHz; the zero lifts the no-load
       margin
   * - CFF
     - cap_mim_m3_1 24 um x 24 um (1.15 pF)
     - about Cc/3; the mirror onto the gate gives three times
   * - MPASS
     - pfet W 200 um (20 fingers), L 0.5 um
     - dropout under 75 mV at every corner, small VSG swing on release
   * - Q1
     - pnp_05v5_W3p40L3p40
     - VBE 0.69 V at 1.55 uA, -1.88 mV/K
   * - MPD, MPM1 to MPM10
     - pfet W 2 um, L 4 um
     - 1.25 uA into the emitter from five VB units, ten times mirrored
   * - MH
     - pfet W 2 um, L 1 um
     - holds the gate within a few millivolts of a 100 ns input step; leaks
       under 4 pA at ff, 85 C, 3.7 V
   * - MSU1 to MSU12
     - nfet W 1 um, L 8 um (VB units)
     - start-up pull-down, 300 nA (Ip) at tt, 27 C; brings the gate down
       from the hold within the start-up time

Loop
----

The pull-up mirrors the M1 side and the pull-down the M2 side, both three
times, so the amplifier and driver act as one current-mirror transconductor
into the pass gate, the only high-impedance node. Cc with Rc across the pass
device splits the poles. The pnp feed and the divider (1.55 uA in all) are the
internal minimum load that keeps the no-load output pole up.

The pair's output error is very sensitive to current-ratio errors: with the
pair in moderate inversion and F = 5.4, a ratio error of 1% moves VOUT by
about 8 mV. Every mirror whose drain follows VIN is therefore cascoded
(node a) or self-cascoded (pull-down), and no current-carrying PMOS of the
loop has a 2 um length, where the kit's ff model gives a body current of
several percent at a few volts.

Start-up and input steps
------------------------

* Pass-gate hold: MH, a PMOS from ``VIN`` to the gate, has its gate on the
  bias generator's start-up node ``XN``. ``XN`` is low while the generator is
  off or restarting, so the pass device is held off, and it sits at ``VIN``
  once the generator runs (13 uV below it at ff, 85 C, 3.7 V), where MH draws
  no current.
* Start-up pull-down: twelve VB units (300 nA) through a switch on node EN.
  EN is pulled up by a PB unit and pulled down by a mirror of node a (M2
  side) and by a tenth of the M1 side, so the pull-down stops as soon as
  either side of the pair conducts and leaves no offset. After the hold it
  first moves the gate about 1 V down to the pass device's threshold, then
  slews the output at Ipd / Cc (see the failure note on the slow start-up
  behind the pass-gate hold).
* Rising input: CFF injects Cff dVIN/dt into MFF; MFM sinks it from the PMOS
  diode MPF, whose three mirrors push it into the gate. The injection is
  enabled (FENB high) only once TAPL is above an NMOS threshold, so it cannot
  hold VOUT low early in the ramp.
* Falling input: the follower MCL holds node F at its idle level and carries
  Cff dVIN/dt; the diode MPD and its mirror MPD1 push that current into node
  a, which pulls the gate down with the input.
* The follower's gate is a two-diode stack (MR1, MR2) on a PB unit, so its
  idle current is about 1 nA by translinear ratio, and a PB unit on each of
  MPF and MPD soaks up to 20 nA, so no idle current reaches the gate or node
  a.

The driver carries an estimated wire load of 5 fF on ``XN``, for the route
from ``mirdo_bias``, beside those on the gate (50 fF), ``PU`` and ``A``
(20 fF each) and the small internal nodes (5 fF each).

Power-up and input dips
-----------------------

On a power-up the gate follows ``VIN``, and the output stays near 0 V until
the bias generator runs. With the 10 us ramp of the startup row the
regulator then starts from below. At ff the pass device conducts before MH
does, between about 1.0 V and 1.5 V of input, and the output rises to about
0.5 V before the hold takes over.

On a slow ramp the pass device is fully on from the moment the bias
generator runs until the loop takes over, which happens below 1.9 V of
input. Until then the output follows the input and can exceed 1.68 V, as it
does with a 10 ms ramp to 1.9 V at sf, -40 C.

During a dip of the input to 1.0 V the bias current falls, and the current
sense in ``mirdo_bias`` pulls ``XN`` low 5 us to 14 us after the input reaches
1.0 V (tt, -40 C; ff, -20 C; ss and sf, -40 C). MH then pulls the gate towards
the input, or at -40 C leaves it near ground with the pass device at its
threshold, and the output falls with the load instead of following the
input. On the return MH holds the gate at the input until the generator runs
again, and the regulator restarts as from a power-up. After a dip to 0 V, ``XN`` stays
0.2 V to 0.7 V above ground, so MH holds the gate on the return even where
the sense cannot fire. At sf, -40 C, 1.9 V the bias generator restarted
190 us after such a return, the output stayed at 0 V until then, and its
highest value afterwards was 1.70 V.

Where the generator restarts while the input is still rising (ff, 3.7 V), the
hold releases during the generator's overshoot of ``VB``. The twelve VB units
of the pull-down then sink about 3 uA, the gate drops below the pass device's
threshold while the input is still 1 V below its final value, and the output
rises to 1.85 V before the loop catches it.

.. list-table:: bias_restart at each corner, worst of -40 C, -20 C and 85 C, from the schematic
   :header-rows: 1

   * - Corner
     - Step
     - Dip
     - Code 011
     - Code 100
     - Highest VOUT
   * - tt, 3.3 V
     - 50.4 us
     - 32.2 us
     - 19.8 us
     - 22.3 us
     - 1.721 V (dip, -20 C)
   * - ss, 1.9 V
     - 57.2 us
     - 45.2 us
     - 23.8 us
     - 27.9 us
     - 1.708 V (code 100, 85 C)
   * - ff, 3.7 V
     - 39.9 us
     - 23.2 us
     - 16.3 us
     - 18.2 us
     - 1.853 V (dip, -20 C)
   * - sf, 1.9 V
     - 61.7 us
     - 45.5 us
     - 24.4 us
     - 27.6 us
     - 1.635 V (code 100, -20 C)
   * - fs, 1.9 V
     - 56.7 us
     - 45.5 us
     - 22.5 us
     - 26.7 us
     - 1.690 V (code 100, 85 C)

Settling is measured from each event, and from the start of the input's
return for the dip. The limits are 100 us and 1.95 V.

.. list-table:: startup at each corner, worst of -40 C and 85 C, 0 and 100 uA, from the schematic
   :header-rows: 1

   * - Corner
     - Settling to 2%
     - Highest VOUT
   * - tt
     - 56.2 us (85 C, 100 uA)
     - 1.600 V
   * - ss
     - 69.0 us (85 C, 100 uA)
     - 1.594 V
   * - ff
     - 44.9 us (85 C, 100 uA)
     - 1.602 V
   * - sf
     - 76.9 us (85 C, 100 uA)
     - 1.597 V
   * - fs
     - 69.0 us (85 C, 100 uA)
     - 1.591 V

Before the hold the worst start-up was 80.0 us (fs, 85 C, 100 uA) and the
highest start-up output 1.936 V (sf, at the trimmed code). The hold and the
larger pull-down left the other rows within a few millivolts or tenths of a
unit at sf, the corner run before and after: line_step peak 1.8749 V before
and 1.8772 V after (85 C, 100 uA), load_release peak 1.8362 V and 1.8365 V,
phase margin 78.458 and 78.445 degrees, psr 6.721 dB and 6.712 dB (85 C,
1.9 V). Phase margin at ff is at least 77.5 degrees (85 C, 3.7 V, no load),
quiescent current at tt is 2.665 uA, and the function bench reads 1.6066 V
and 1.6012 V.

Runs
----

The tables come from these commands, each at one corner, on the schematic
with the drawn divider and error amplifier extracted::

    signoff sim signoff/mirdo.toml bias_restart --corner CORNER -j 2
    signoff sim signoff/mirdo.toml startup --corner CORNER -j 2
    signoff sim signoff/mirdo.toml line_step --corner sf -j 2
    signoff sim signoff/mirdo.toml load_release --corner sf -j 2
    signoff sim signoff/mirdo.toml loop --corner sf -j 2
    signoff sim signoff/mirdo.toml psr --corner sf -j 2

The figures before the hold are the same benches on the previous netlists.
The node voltages during the dips and MH's leakage come from scratch copies
of the ``bias_restart`` decks that signoff wrote, with more nodes saved and,
for the 0 V dips, the dip's depth changed, and from an operating point of MH
alone with the ff corner header.

