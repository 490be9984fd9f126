Error amplifier and reference pair (mirdo_ea_core)
==================================================

``mirdo_ea_core`` is the regulator's error amplifier and also its reference.
Its input pair is nine equal 5 V NMOS units (nfet_g5v0d10v5, W 1 um, L 20 um)
with their sources on one node ``S``: M1 alone on ``INP`` and M2A to M2H in
parallel on ``INN``. Eight VB units (MT1 to MT8) form the tail. When the two
sides carry equal currents, M1 runs at eight times the current density of an
M2 unit, and ``INP`` stands above ``INN`` by the gate-source difference dVGS.
The loop holds the tap difference of the divider at this dVGS, so
VOUT = VBE + F dVGS, as described in "Reference amplifier, driver and output
(mirdo_core)". The matching of the nine units therefore sets the untrimmed
output.

The M1 side drives the PMOS diode MP1, whose gate ``PU`` feeds the pull-up of
the driver. The M2 side drives the cascoded PMOS diode MP2 with MP2C, and MP3
with MP3C mirrors that current into node ``A``, where the self-cascoded diode
MNAT over MNA sets the gate of the driver's pull-down. MVC, a long PMOS diode
on one VB unit (MVCS), biases the cascode gates ``VC``. The sizes and their
reasons are in "Reference amplifier, driver and output (mirdo_core)", section
Sizes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VIN``
     - supply
     - input supply, 1.9 V to 3.7 V, at the sources of the PMOS loads and
       their n-well
   * - ``VSS``
     - ground
     - tail sources, substrate ties of every NMOS
   * - ``VB``
     - input
     - gate of the tail units and of MVCS, from ``mirdo_bias``
   * - ``INP``
     - input
     - gate of M1, the upper tap ``TAPU``
   * - ``INN``
     - input
     - gates of M2A to M2H, the lower tap ``TAPL``
   * - ``PU``
     - output
     - gate of the PMOS diode MP1, M1 side
   * - ``A``
     - output
     - gate of the NMOS diode MNAT over MNA, M2 side

The inner nets ``S`` (the pair's common source) and ``D2`` (the M2 drains)
are labelled in the layout as well, so the extracted netlist keeps their names
and the dropout testbench can probe ``v(xdut.xcore.xea.s)`` and
``v(xdut.xcore.xea.d2)``.

Layout
------

.. figure:: ../plots/mirdo_ea_core_layout.png
   :width: 360px

   The drawn cell, from ``build/layout/mirdo_ea_core.gds`` (``make layout`` and
   ``make layout-plots``).

``layout/mirdo_ea_core.tcl`` draws the cell in Magic. Every transistor is
drawn by the kit's generator (sky130_fd_pr__nfet_g5v0d10v5_draw or
sky130_fd_pr__pfet_g5v0d10v5_draw) as one device with its own 5 V guard ring:
a p+ tap (mvpsd) tied to ``VSS`` around each NMOS, and an n+ tap (mvnsd) in
the n-well, tied to ``VIN``, around each PMOS. Neighbouring devices share ring
sides. The generator draws the drain on the left and the source on the right,
and no device is turned or mirrored, so the current of every transistor flows
the same way. The wiring is plain paint: metal1 for the device strips and the
rails, metal2 running up and down, metal3 across.

The cell has three bands. From the bottom:

.. list-table::
   :header-rows: 1

   * - Band
     - Devices
     - Arrangement
   * - tail
     - MT1 to MT8, then MVCS
     - one row of VB units (W 1 um, L 8 um) at a pitch of 9.70 um, sharing
       the bottom ring side of the pair array
   * - pair
     - M1, M2A to M2H, MD1 to MD16
     - 5 x 5 units at 21.70 um by 2.93 um, the 3 x 3 core in the middle
       ringed by the sixteen dummies
   * - loads
     - MP1, MP2C, MP2, MP3C, MP3, MVC, MNAT, MNA
     - the five loads in one row at 5.63 um in one n-well, with MVC to
       their right on the same n-well and the node-a diode further right in
       its own p+ ring

.. list-table:: Pair array, rows from the bottom, columns from the left
   :header-rows: 1

   * - Row
     - Column 0
     - Column 1
     - Column 2
     - Column 3
     - Column 4
   * - 4
     - MD12
     - MD13
     - MD14
     - MD15
     - MD16
   * - 3
     - MD10
     - M2F
     - M2G
     - M2H
     - MD11
   * - 2
     - MD8
     - M2D
     - M1
     - M2E
     - MD9
   * - 1
     - MD6
     - M2A
     - M2B
     - M2C
     - MD7
   * - 0
     - MD1
     - MD2
     - MD3
     - MD4
     - MD5

Each dummy has its drain and source strapped to its gate, and the gate tied
to the ring above it (top row) or below it (every other dummy). The gates of the core units are
horizontal strips along the top and bottom of each unit. ``INN`` is carried
by one metal2 line over each core column, with a via onto every M2 gate, and
``INP`` by its own metal2 line onto M1. Both turn onto metal3 above the array
and run to the right edge. The sources of each core column are joined by a
metal1 line along its right side, and each line drops in metal2 to the tail's
drains. The drains of columns 1 and 3 are joined by metal1 lines along their
left sides. Two metal3 buses across rows 1 and 3 join those lines and the
drains of M2B and M2G into ``D2``, and ``PU`` leaves M1's drain on metal3 to
the left.

The loads stand in the order MP1, MP2C, MP2, MP3C, MP3. Each cascode stands
left of its load, so the source of the cascode and the drain of the load are
strapped across their shared ring side. ``D2`` runs in metal2 along the bottom
of the row to the gates of MP2 and MP3 and the drain of MP2C, ``VC`` over the row to the
cascode gates and down to MVC, then round the right side of the array to
MVCS at the end of the tail row. ``A`` runs on metal3 from the drain of MP3C
to MNAT, and the drain of MNAT is joined to the gate of MNA on metal2.

.. list-table:: Pins, all in the top cell
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``VIN``
     - metal1
     - rail along the top of the loads
   * - ``VSS``
     - metal1
     - rail along the bottom of the tail row, left end
   * - ``VB``
     - metal1
     - the tail's gate rail, left end
   * - ``INP``, ``INN``
     - metal3
     - right edge
   * - ``PU``
     - metal3
     - left edge
   * - ``A``
     - metal3
     - between MVC and MNAT

The cell is 114.5 um by 44.2 um, 5062 um\ :sup:`2` (``mirdo_ea_core.area_um2``).
The pair array is wide and low because each unit's 20 um channel lies along
the row, and the right part of the load band is empty above MVC and MNA. The
cell is clean in the kit's KLayout deck (one thread) and in Magic's full
rules, and LVS matches it, in ``signoff run signoff/mirdo_ea_core.toml``.

Guard rings
~~~~~~~~~~~

The kit's generator places a 5 V NMOS ring so close to the device that two
units on a shared ring side would have their n-tip implants 0.68 um apart,
under the 0.7 um that ``hvntm.2`` asks for. Every NMOS in the cell is
therefore drawn with its ring 0.035 um further out (``set_x_to_guard 0.56``),
which gives the unit pitches above. Where two different devices share a ring
side, only one of them draws contacts on it (the pair array above the tail
row, MP3 beside MVC, MNAT beside MNA), because their contacts do not line
up. The failure note "Guard ring sides shared exactly in mirdo_ea_core" has
the first drawing's errors.

Matching
--------

M1 is the centre of the 3 x 3 core, and the eight M2 units sit around it, so
M1 and the centroid of the M2 group coincide exactly and a gradient that is
linear in either direction moves both sides alike. Every core unit has the
same neighbours (a unit or a dummy on each side, its ring sides shared) and
the same orientation.

.. list-table:: Distance of each pair unit from the common centroid (channel centres, as drawn)
   :header-rows: 1

   * - Units
     - Offset across / up
     - Distance
   * - M1
     - 0 / 0
     - 0
   * - M2B, M2G
     - 0 / 2.93 um
     - 2.93 um
   * - M2D, M2E
     - 21.70 um / 0
     - 21.70 um
   * - M2A, M2C, M2F, M2H
     - 21.70 um / 2.93 um
     - 21.90 um

A gradient that curves along the rows is not cancelled: six of the eight M2
units stand 21.7 um to either side of M1, so a bowl-shaped variation moves the
M2 group against M1 by its value at 21.7 um. The array's core spans 63.4 um
across and 6.9 um up.

MP2 and MP3, which set the mirror ratio of the M2 side into node ``A``, are
single devices two pitches (11.26 um) apart, as are their cascodes MP2C and
MP3C. A linear gradient along the load row therefore enters that ratio, and
"Reference amplifier, driver and output (mirdo_core)", section Loop, gives
about 8 mV of VOUT for 1% of current-ratio error. Splitting each load into
interleaved fingers would cancel it, but changes the schematic. MP1 and the
driver's pull-up units, whose ratio sets the other side, are in different
cells.

Extraction
----------

.. list-table:: Capacitance of the nets, from ``signoff extract signoff/mirdo_ea_core.toml`` (wiring only, the devices' own capacitances are in their models)
   :header-rows: 1

   * - Net
     - To ``VSS``
     - Total, with coupling
     - Estimate in the schematic before the layout
   * - ``S``
     - 10.7 fF
     - 18.7 fF
     - 10 fF
   * - ``INP``
     - 9.4 fF
     - 18.9 fF
     - 5 fF
   * - ``INN``
     - 62.9 fF
     - 79.1 fF
     - 10 fF
   * - ``PU``
     - 7.0 fF
     - 15.5 fF
     - 20 fF
   * - ``A``
     - 13.3 fF
     - 23.1 fF
     - 20 fF
   * - ``D2``
     - 7.8 fF
     - 33.9 fF
     - 10 fF

The wiring of the whole cell is 340.8 fF (``mirdo_ea_core.wiring_fF``). Most
of ``INN`` is the gate wiring of its eight units (poly, local interconnect and
the metal1 strips over field, about 7 fF a unit, as ``INP`` has for one).
On ``TAPL``, with 571 kohm behind it at typical, 79 fF is a pole near 3.5 MHz,
far above the loop's unity-gain frequency. ``INN`` and ``INP`` run side by side
on metal3 to the right edge and couple by 7.2 fF.

In the extracted netlist (``build/extracted/mirdo_ea_core.spice``) the
internal nets keep their schematic names in lower case (``s``, ``d2``,
``d2i``, ``a3i``, ``vc``, ``nai``). The sixteen dummies appear as devices
with all four terminals on ``VSS``, and LVS drops them on both sides.

dVGS at balance
---------------

The ``ea_balance`` testbench holds the block alone as the regulator biases
it. ``VB`` comes from a diode-connected VB unit on 25 nA that falls by
2.3e-3/K, the bias generator's coefficient. ``VIN`` is the corner's supply and
``INN`` is at 1.37 V. ``PU`` drives three PMOS units of W 20 um, L 4 um and
``A`` three NMOS units of W 2 um, L 20 um under self-cascodes of W 20 um,
L 2 um, as in ``mirdo_driver``, into one node held at ``VIN`` - 0.8 V. A DC
sweep of ``INP`` from 1.37 V to 1.77 V in 1 mV steps finds where the current
into that node changes sign, and ``benches/lib/balance.ctl`` prints
``dvgs_mv``, ``INP`` - ``INN`` there, by linear interpolation. The script
refuses a sweep with no crossing or more than one.

.. list-table:: dVGS at balance in mV, extracted layout (schematic within 0.01 mV), each corner at its own supply
   :header-rows: 1

   * - Corner
     - Supply
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 3.3 V
     - 144.81
     - 168.97
     - 186.60
   * - ss
     - 1.9 V
     - 148.79
     - 173.16
     - 190.79
   * - ff
     - 3.7 V
     - 141.56
     - 165.53
     - 183.10
   * - sf
     - 1.9 V
     - 145.52
     - 169.39
     - 186.79
   * - fs
     - 1.9 V
     - 145.06
     - 169.44
     - 187.17

The rows ``dvgs_balance`` (each corner at its own temperature) and
``dvgs_balance_temps`` (every corner at -40 C, 27 C and 85 C) of
``signoff/mirdo_ea_core.toml`` hold dVGS between 131 mV and 203 mV. That window
is the dVGS that puts VBE + F0 dVGS inside the output's 1.52 V to 1.68 V
without trim, with F0 = 97/18 and the pnp's VBE of 0.816 V at -40 C and
0.581 V at 85 C (0.69 V at 27 C, -1.88 mV/K), rounded inwards. The worst
figures are 141.56 mV (ff, -40 C) and 190.79 mV (ss, 85 C). The 27 C figure at
tt, 168.97 mV, agrees with the 168.8 mV of the characterise bench.

With the kit's mismatch (20 fixed-seed samples, tt, 27 C, extracted), dVGS at
balance spread from 161.4 mV to 177.7 mV with a sigma of 4.42 mV. That figure
holds the pair, the amplifier's own mirrors and the six driver units of the
testbench, each drawn as a separate device. Times F0 it is 24 mV at VOUT,
close to the untrimmed sigma of the whole regulator (27.1 mV, row
``untrimmed_sigma``, from the schematic).
The mismatch model knows nothing of the placement, so gradients are not in
it.

The regulator with the drawn amplifier
--------------------------------------

With the layout key of ``mirdo_ea_core`` in ``signoff/mirdo.toml``, every
regulator bench simulates the extracted amplifier, and the divider from its
own layout.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Amplifier and divider extracted
     - All schematic
   * - function, tt
     - VOUT at 0 A / 100 uA
     - 1.60661 V / 1.60117 V
     - 1.60666 V / 1.60122 V
   * - dropout, sf
     - dropout at -40 C / 27 C / 85 C
     - 15.57 / 15.63 / 20.26 mV
     - 15.56 / 15.63 / 20.24 mV
   * - dropout, sf
     - tail headroom, lowest (-40 C)
     - 339.7 mV
     - 339.7 mV
   * - dropout, sf
     - pair headroom, lowest (-40 C)
     - 384.0 mV
     - 384.0 mV

With the divider alone extracted, ``function`` gave 1.60666 V and 1.60121 V.

Runs
----

The figures come from ngspice 45 in batch mode with signoff's start-up lines
(one thread) and the kit's corner models.

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
   * - DRC, LVS, area, wiring, the dVGS rows
     - ``signoff run signoff/mirdo_ea_core.toml``
   * - net capacitance
     - ``signoff extract signoff/mirdo_ea_core.toml``
   * - dVGS table
     - ``signoff sim signoff/mirdo_ea_core.toml ea_balance --corner tt --at
       temp=-40,27,85`` and the same at ss, ff, sf and fs, each also with
       ``--schematic``
   * - mismatch spread
     - ``signoff sim signoff/mirdo_ea_core.toml ea_balance --corner tt
       --samples 20``
   * - the regulator
     - ``signoff sim signoff/mirdo.toml function --corner tt`` and
       ``dropout --corner sf``, each also with ``--schematic``
