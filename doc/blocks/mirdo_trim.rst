Feedback divider and F trim (mirdo_trim)
========================================

``mirdo_trim`` is the feedback divider of the regulator. It runs from ``TOP``
(the sense node, ``VOUT``) to ``BOT`` (the pnp emitter) and brings out two
fixed taps for the error amplifier's pair. The loop holds
``V(TAPU) - V(TAPL)`` at the pair's dVGS, so

    VOUT = VBE + F dVGS,  F = R(TOP to BOT) / R(TAPU to TAPL)

F is trimmed by five binary-weighted segments at the ``TOP`` end, each shorted
by a 5 V PMOS switch whose n-well is on ``TOP``. The taps lie below every
switch, so no switch is in series with a tap or with the pair's gates. This is
the fix of finding DR-1 in the design review of the mirdo plan.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``TOP``
     - inout
     - divider top, tied to ``VOUT`` through ``SENSE``; n-well of the switches
   * - ``BOT``
     - inout
     - divider bottom, the pnp emitter (net ``emit``)
   * - ``TAPU``
     - output
     - upper tap, gate of the single pair unit M1
   * - ``TAPL``
     - output
     - lower tap, gate of the eight pair units M2
   * - ``G0`` to ``G3``
     - input
     - switch gates of the 1, 2, 4 and 8-step segments, at input level; low
       shorts the segment
   * - ``G4``
     - input
     - switch gate of the 16-step segment, at input level; low shorts it
   * - ``VSS``
     - ground
     - substrate terminal of every resistor

``mirdo_core`` drives ``G0`` to ``G3`` from ``tf0`` to ``tf3`` and ``G4`` from
``tf4_n``. At code 00000 the 16-step segment is in series and the other four
are shorted, so F = F0 (1 + 0.005 k) with k the two's complement code from -16
(10000) to 15 (01111).

Resistor unit
-------------

Every resistor is one res_xhigh_po unit, W = 1.41 um and L = 20 um, drawn as a
separate instance with its substrate terminal on ``VSS``. Segments of other
values are series or parallel groups of the unit. The width is one of the
kit's standard xhigh_po widths, and the length sets the total current.

Magic extracts a drawn unit as sky130_fd_pr__res_xhigh_po_1p41, which the
kit's combined models define as res_xhigh_po at W = 1.41 um, so the layout
simulates the same model as the schematic. LVS matches the layout against the
schematic with either name, so the schematic keeps res_xhigh_po.

.. list-table:: Unit resistance, from the schematic (one unit at 1.45 V, 10 mV across, 27 C)
   :header-rows: 1

   * - Resistor corner
     - Ru
     - One step (Ru/2)
   * - typical
     - 29.57 kohm
     - 14.8 kohm
   * - high (ss, sf, fs)
     - 34.00 kohm
     - 17.0 kohm
   * - low (ff)
     - 25.14 kohm
     - 12.6 kohm

Segments
--------

The divider holds 106 units. From ``TOP`` down:

.. list-table::
   :header-rows: 1

   * - Segment
     - Steps
     - Units
     - Nets
     - Switch
   * - F0 trim bit
     - 1
     - 2 in parallel (R1, R2)
     - ``TOP`` to ``below1``
     - M0, gate ``G0``
   * - F1 trim bit
     - 2
     - 1 (R3)
     - ``below1`` to ``below2``
     - M1, gate ``G1``
   * - F2 trim bit
     - 4
     - 2 in series (R4, R5)
     - ``below2`` to ``below4``
     - M2, gate ``G2``
   * - F3 trim bit
     - 8
     - 4 in series (R6 to R9)
     - ``below4`` to ``below8``
     - M3, gate ``G3``
   * - F4 trim bit
     - 16
     - 8 in series (R10 to R17)
     - ``below8`` to ``TAPU``
     - M4, gate ``G4``
   * - tap span
     - 36
     - 18 in series (R18 to R35)
     - ``TAPU`` to ``TAPL``
     -
   * - lower span
     - 150
     - 71 in series (R36 to R106)
     - ``TAPL`` to ``BOT``
     -

At code 0 the divider is N = 8 + 18 + 71 = 97 units in series, so
F0 = 97/18 = 5.389 and one step is 1/(2N) = 0.515% of F0. The lower span was
first 75 units (F0 = 5.611); 71 centres the whole regulator at 1.6 V at tt. The trimmed nodes
``below1`` to ``below8`` stay within 31 steps of ``TOP``, 0.15 V at most with
1.02 V across the divider (85 C), so every switch keeps a VSG near VOUT.

Moving F0
---------

F0 is N/M, where M is the number of units in the tap span and N = 8 + M + L at
code 0, with L the units of the lower span. The trim segments stay as they are.

* Adding or removing lower-span units moves F0 in steps of 1/M (1.1% with
  M = 18). L from 68 to 86 gives F0 from 5.22 to 6.22.
* Changing M moves F0 in coarser steps (F0 = 6.31 with M = 16 and L = 77).
* The step stays 1/(2N), 0.53% at N = 94 and 0.45% at N = 112.
* ``TAPU`` sits 8/N of the divider voltage below ``TOP`` and ``TAPL`` a further
  M/N, so a larger N raises both taps slightly.

Taps
----

.. list-table:: Tap voltages at code 0, from the schematic (divider alone, TOP at 1.6 V, BOT at the emitter voltage given, typical corner)
   :header-rows: 1

   * - Temperature
     - BOT
     - Divider current
     - TAPU
     - TAPL
     - Common mode
   * - -40 C
     - 0.80 V
     - 0.268 uA
     - 1.537 V
     - 1.394 V
     - 1.465 V
   * - 27 C
     - 0.69 V
     - 0.305 uA
     - 1.528 V
     - 1.366 V
     - 1.447 V
   * - 85 C
     - 0.58 V
     - 0.342 uA
     - 1.519 V
     - 1.337 V
     - 1.428 V

The current differs with temperature only through VBE, because ngspice drops
the res_xhigh_po temperature coefficient. The total is 2.99 Mohm at typical.

.. list-table:: Tap source impedance at code 0, 10 Hz, from the schematic (divider alone between ideal sources)
   :header-rows: 1

   * - Resistor corner
     - TAPU
     - TAPL
   * - typical
     - 218 kohm
     - 571 kohm
   * - high
     - 251 kohm
     - 657 kohm
   * - low
     - 186 kohm
     - 486 kohm

``TAPL`` sits about a quarter of the way down, where the impedance is
0.19 R(TOP to BOT). It can only be lowered by shortening every unit, which
raises the divider current in proportion (by calculation, L = 18 um would give
about 0.51 Mohm and 0.34 uA at typical).

Switches
--------

M0 to M4 are pfet_g5v0d10v5, W = 120 um in 12 fingers, L = 0.5 um, source on
the upper node, drain on the lower node, body on ``TOP``. A gate at ``VSS``
gives a VSG of 1.45 V or more. The requirement is that the on-resistance of
all five together, and its change over temperature, stay under a tenth of one
step.

.. list-table:: On-resistance of one switch, 1 mV across, from the schematic
   :header-rows: 1

   * - Corner
     - VSG 1.6 V, -40 / 27 / 85 C
     - VSG 1.45 V with 0.15 V body bias, -40 / 27 / 85 C
   * - tt
     - 139 / 150 / 158 ohm
     - 215 / 207 / 206 ohm
   * - ss
     - 158 / 168 / 175 ohm
     - 263 / 241 / 234 ohm
   * - ff
     - 123 / 135 / 143 ohm
     - 180 / 180 / 182 ohm
   * - sf
     - 170 / 176 / 181 ohm
     - 308 / 265 / 249 ohm
   * - fs
     - 117 / 131 / 140 ohm
     - 165 / 171 / 176 ohm

The worst sum of five is 1.54 kohm (sf, -40 C, 1.45 V), 0.09 of the 17.0 kohm
step at that corner's resistor values. At VOUT = 1.6 V it is 0.91 kohm. The
sum changes by at most 0.3 kohm from -40 C to 85 C, 0.01% of the divider or
about 0.1 mV at VOUT. An off switch sees a VSG of -0.3 V or less and at most
0.08 V across it. At ff and 85 C one off switch leaks 0.34 pA with its gate at
1.9 V and 0.28 pA at 3.7 V (80 mV across, from the schematic), against a
divider current of 0.3 uA.

Layout
------

.. figure:: ../plots/mirdo_trim_layout.png
   :width: 360px

   The drawn cell, from ``build/layout/mirdo_trim.gds`` (``make layout`` and
   ``make layout-plots``).

``layout/mirdo_trim.tcl`` draws the cell in Magic with the kit's generators
and wires it with plain paint. The 106 units and their dummies are one array
of 3 rows by 38 columns from sky130_fd_pr__res_xhigh_po_1p41_draw, every unit
vertical and in the same orientation, at a pitch of 1.89 um by 24.68 um. The
generator rings the array with a 5 V p+ tap (mvpsd), which is ``VSS`` and the
substrate terminal of every unit.

.. list-table:: Array columns by row, counted from 0 at the left (columns 0 and 37 are dummies in every row)
   :header-rows: 1

   * - Row
     - Columns 1 to 9
     - Columns 10 to 27
     - Columns 28 to 36
   * - top
     - lower span (9)
     - trim segments in columns 10 to 26 (R17 at the left, R1 and R2 at the
       right), lower span in column 27
     - lower span (9)
   * - middle
     - lower span (9)
     - tap span (18)
     - lower span (9)
   * - bottom
     - lower span (9)
     - lower span (18)
     - lower span in 28 to 34, dummies in 35 and 36

The tap span fills the middle 18 columns of the middle row, so its centroid is
the centre of the array and a linear gradient in either direction moves
R(TAPU to TAPL) and R(TOP to BOT) alike. The two spare places in the bottom row
shift the centroid of the 106 units by 0.6 um across and 0.5 um down, against
a unit pitch of 1.89 um. Every dummy has both ends on ``VSS``.

Units that follow each other on one row are strapped in metal1 at the ends they
share, and the chain turns between rows through metal1 bridges across the
0.58 um gap between the rows. The lower span jumps once, in metal2 under the
bottom row, from column 34 to column 27.

The five switches stand in one row above the trim segments, M4 at the left to
M0 at the right. Each is drawn by sky130_fd_pr__pfet_g5v0d10v5_draw as 12
fingers of W = 10 um, L = 0.5 um with its 5 V n+ ring (mvnsd). The rings
overlap, so the five share one n-well, which is tied to ``TOP`` on the right
side of M0. Sources and drains meet on two metal2 bars across each switch, one
bar per net shared by the two switches on it, and two metal3 tracks along the
top edge of the array carry each switch net to its pad in the top row. The 12
gate fingers of each switch are joined in metal1 along the top.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Edge
     - Layer
   * - ``G4`` to ``G0``
     - top, above M4 to M0
     - metal2
   * - ``TOP``
     - top, right of M0
     - metal2
   * - ``BOT``, ``TAPU``, ``TAPL``
     - bottom
     - metal3
   * - ``VSS``
     - bottom, from the ring
     - metal1

The cell is 73.4 um by 93.5 um, 6866 um\ :sup:`2` (``mirdo_trim.area_um2``).
It is clean in the kit's KLayout deck and in Magic's full rules, and LVS
matches its 111 devices and 10 ports, in ``signoff run signoff/mirdo_trim.toml``.

.. list-table:: Extracted capacitance to VSS, from ``signoff extract signoff/mirdo_trim.toml``
   :header-rows: 1

   * - Net
     - To ``VSS``
     - Total, with coupling
   * - ``TOP`` (with the n-well)
     - 89.2 fF
     - 142.7 fF
   * - ``TAPU``
     - 7.0 fF
     - 28.8 fF
   * - ``TAPL``
     - 4.5 fF
     - 6.7 fF
   * - ``BOT``
     - 6.7 fF
     - 8.0 fF

The wiring of the whole cell is 391.1 fF (``mirdo_trim.wiring_fF``).

In the extracted netlist (``build/extracted/mirdo_trim.spice``) Magic numbers
the devices ``X0`` to ``X173`` in no order of the chain. The 106 units and the 8
dummies are sky130_fd_pr__res_xhigh_po_1p41 with ``l=20`` and no ``w``, each
dummy written as ``VSS VSS VSS``; every switch is 12 devices of ``w=10``. The
ports and the switch nodes ``below1``, ``below2``, ``below4`` and ``below8``
keep their schematic names. The other nodes of the chain are named by the
position of a point on them, ``net_X_Y`` in um with ``n`` for a minus sign (for
example ``net_n33_78_12_6``). Exactly one unit has ``BOT`` as a terminal, the
last of the lower span; its terminal order, like that of every unit, follows
the drawing and not the schematic.

Trim steps
----------

.. list-table:: F over all 32 codes, from the schematic, divider with the earlier 75-unit lower span (F0 = 5.611) around a stand-in regulator
   :header-rows: 1

   * - Corner
     - Temperature
     - Input
     - F at code 0
     - F at -16 / 15
     - Smallest step
     - Largest step
   * - tt
     - 27 C
     - 3.3 V
     - 5.613
     - 5.169 / 6.029
     - 0.490%
     - 0.509%
   * - sf
     - -40 C
     - 1.9 V
     - 5.613
     - 5.169 / 6.028
     - 0.490%
     - 0.508%
   * - sf
     - 85 C
     - 1.9 V
     - 5.613
     - 5.169 / 6.029
     - 0.489%
     - 0.510%
   * - fs
     - -40 C
     - 1.9 V
     - 5.613
     - 5.169 / 6.028
     - 0.491%
     - 0.505%
   * - fs
     - 85 C
     - 1.9 V
     - 5.613
     - 5.169 / 6.029
     - 0.491%
     - 0.507%
   * - ss
     - -40 C
     - 1.9 V
     - 5.613
     - 5.169 / 6.028
     - 0.490%
     - 0.508%
   * - ff
     - 85 C
     - 3.7 V
     - 5.613
     - 5.169 / 6.029
     - 0.489%
     - 0.511%

These figures come from the ``codes`` testbench deck run around a stand-in for
``mirdo`` that holds the real ``mirdo_trim`` and eight ``mirdo_trim_in`` cells,
with an ideal 1.6 V output, an ideal emitter source (0.80 V at -40 C, 0.69 V at
27 C, 0.58 V at 85 C) and ``PB`` from a PMOS diode on an ideal 20 nA. The pins
were driven at 1.6 V through 10 kohm. Each run was ``ngspice -b`` on the deck
with the corner's model header and ``.temp`` added after its title line. The
regulator itself has not yet been run through this bench.

The largest step is the carry from k = -1 to 0, where four switches turn on and
one turns off, so it carries about three switch resistances more than the
others.

.. list-table:: F over all 32 codes, divider alone, extracted layout, gates at 0 V or 1.9 V, ``trim_steps`` testbench
   :header-rows: 1

   * - Corner
     - Temperature
     - F at code 0
     - Smallest step
     - Largest step
   * - tt
     - 27 C
     - 5.391
     - 0.510%
     - 0.530%
   * - ss
     - -40 C
     - 5.391
     - 0.511%
     - 0.528%
   * - ff
     - 85 C
     - 5.391
     - 0.509%
     - 0.532%
   * - sf
     - -40 C
     - 5.391
     - 0.510%
     - 0.529%
   * - fs
     - -40 C
     - 5.390
     - 0.511%
     - 0.525%

The ``trim_steps`` testbench holds ``TOP`` at 1.6 V and ``BOT`` at the emitter
voltage (0.69 V at 27 C, falling 1.65 mV/K) and counts through the codes, 10 us
each, with every gate driven to 0 V or the input through 64 kohm. In the
regulator the trim inputs pull a switch gate up through a PB unit of about
20 nA, so an edge there takes some 25 us; the steps are read settled at the
end of each hold, so the bench's faster edges change none of them. Its rows
in ``signoff/mirdo_trim.toml`` hold every step between 0.25% and 0.75% with the
input at 1.9 V at all five corners. At sf the schematic gives 0.510% and 0.530%
in the same testbench.

With the extracted divider in the regulator, ``codes`` at sf gives steps from
0.506% to 0.534% and F = 5.391 at code 0, as the schematic does (0.507% and
0.534%), and ``function`` at tt gives 1.6067 V at 0 A and 1.6012 V at 100 uA,
within 10 uV of the schematic.

With the kit's mismatch switched on (tt, 27 C, twelve seeds, divider alone),
F at code 0 spread 5.586 to 5.633 (sigma 0.23%, about 2.1 mV at VOUT) and the
steps stayed between 0.472% and 0.569%.

Simulation
----------

The res_xhigh_po body is a behavioural resistor, and ngspice's first Newton
iterations can settle the divider in a false solution with internal nodes
hundreds of volts below ground and no error reported. A testbench that reads
the divider must start its operating point near the regulated state
(``.nodeset`` on ``VOUT`` and the taps), or skip the first iteration
(``.option noopiter``), and must check every operating point for sanity.

A gate edge couples into the divider through the switches' gate-drain
capacitance. At the carry from k = -1 to 0, where ``G4`` rises and ``G0`` to
``G3`` fall, ``TAPU`` rises 0.23 V above ``TOP`` for about 70 ns (sf, -40 C,
extracted, gates driven through 64 kohm), so a check of the tap order must
look at settled points only.

A trim step is 0.5% of a tap span of about 0.16 V, 0.8 mV. With ngspice's
default ``reltol`` of 1e-3 the steps read from node voltages scattered from
0.42% to 0.55%, against 0.49% to 0.51% at 1e-6. The ``codes`` bench on the
whole regulator runs one transient in which the pins count through the codes,
at ``reltol=1e-5``; its figures with the present divider are in the README.

Runs
----

The figures above come from ngspice 45 in batch mode with signoff's start-up
lines (one thread, HSPICE compatibility) and the kit's corner models, with the
resistor corner that the project's corners use. The figures before the
layout came from scratch testbenches that are not kept in the project; those of
the layout and the extracted netlist come from the project's own benches and
configurations named below.

.. list-table::
   :header-rows: 1

   * - Figures
     - Testbench
   * - unit resistance
     - one unit between ideal 1.45 V and 1.44 V sources, ``op``
   * - tap voltages, divider current, trim steps of the divider alone, the
       false operating point and the tolerance scatter
     - ``mirdo_trim`` between ideal sources at ``TOP`` and ``BOT``, gates at
       0 V or the input, the 32 codes by ``alterparam`` and ``reset`` in one
       run
   * - tap source impedance
     - the same, code 0, 1 A AC into one tap, ``ac lin 1 10 10``
   * - switch on-resistance and leakage
     - one switch with its body on 1.6 V, 1 mV (on) or 80 mV (off) across
   * - trim steps in the table
     - the ``codes`` deck around the stand-in described above
   * - mismatch spread
     - the divider-alone testbench with ``MC_MM_SWITCH=1`` and seeds 1 to 12
   * - steps of the extracted divider alone
     - ``signoff run signoff/mirdo_trim.toml`` (``benches/trim_steps.sp``), and
       ``signoff sim signoff/mirdo_trim.toml trim_steps --corner sf
       --schematic`` for the schematic
   * - the regulator with the extracted divider
     - ``signoff sim signoff/mirdo.toml function --corner tt`` and ``codes
       --corner sf``, each also with ``--schematic``
   * - layout figures and capacitance
     - ``signoff run signoff/mirdo_trim.toml`` and ``signoff extract
       signoff/mirdo_trim.toml``
