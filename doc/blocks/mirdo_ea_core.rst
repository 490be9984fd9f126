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

MP2, MP3, MP2C and MP3C are each drawn as two parallel units of W 10 um,
L 4 um (MP2A and MP2B, MP3A and MP3B, MP2CA and MP2CB, MP3CA and MP3CB), so
that the layout can interleave them. Each unit is a separate instance in the
schematic, because copies made with ``m`` share one mismatch draw in ngspice.
Each cascode unit feeds its own load unit, so the branches meet only at
``D2`` and ``A``. MP1 stays one device of W 20 um, L 4 um. A W 10 um unit
falls in another bin of the kit's model than the W 20 um pull-up units MU1 to
MU3 of ``mirdo_driver`` that MP1 feeds. Two such units as MP1 raised VOUT by
9.1 mV at tt in the function testbench (schematic), about 1% of error in the
pull-up ratio, as the failure note "Pull-up ratio moved by MP1 in W 10 um
units" records.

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
   :width: 640px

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
     - MP2CA to MP2B, MP1, MVC, MNAT, MNA
     - the eight load and cascode units in one row at 5.63 um, MP1 and MVC
       to their right on the same n-well, the node-a diode further right in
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

The load row holds, from the left, MP2CA, MP2A, MP3CA, MP3A, MP3CB, MP3B,
MP2CB and MP2B, each unit W 10 um tall. Each cascode stands left of its load,
so the source of the cascode and the drain of the load are strapped across
their shared ring side. MP1, W 20 um tall, stands at the right end with its
bottom ring in line with the row, and MVC beside it. Every load unit thus has
a device on either side. ``D2`` runs in metal2 along the bottom of the row to
the gates of the four load units and the drains of MP2CA and MP2CB, and
``VC`` along the top to the four cascode gates, over MP1 and down through the
gate of MVC, then round the right side of the array to MVCS at the end of the
tail row. ``A`` runs on metal3 from the drains of MP3CA and MP3CB to MNAT,
and the drain of MNAT is joined to the gate of MNA on metal2. ``PU`` runs on
metal3 from the drain of MP1 along the row to the left edge. The ``VIN`` rail
lies on the row's top ring side and steps up along the left ring side of MP1
to a second rail over MP1 and MVC.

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
the row. The load band is as tall as MNAT, and it is empty above the load
row, MVC and MNA. The cell is clean in the kit's KLayout deck (one thread) and
in Magic's full rules, and LVS matches it, in
``signoff run signoff/mirdo_ea_core.toml``. After the parallel M2 units and
tail units are merged and the dummies dropped, netgen compares 16 devices and
15 nets on each side.

Guard rings
~~~~~~~~~~~

The kit's generator places a 5 V NMOS ring so close to the device that two
units on a shared ring side would have their n-tip implants 0.68 um apart,
under the 0.7 um that ``hvntm.2`` asks for. Every NMOS in the cell is
therefore drawn with its ring 0.035 um further out (``set_x_to_guard 0.56``),
which gives the unit pitches above. Where two different devices share a ring
side, only one of them draws contacts on it (the pair array above the tail
row, MP1 beside MP2B and beside MVC, MNAT beside MNA), because their
contacts do not line up. The failure note "Guard ring sides shared exactly
in mirdo_ea_core" has the first drawing's errors.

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

MP2 and MP3 set the mirror ratio of the M2 side into node ``A``, and
"Reference amplifier, driver and output (mirdo_core)", section Loop, gives
about 8 mV of VOUT for 1% of current-ratio error. Their units stand in the
order A B B A (MP2A, MP3A, MP3B, MP2B, each with its cascode unit on its
left), so MP2 and MP3 have their centroid at the centre of MP3CB, and a
gradient that is linear along the row moves both alike. The cascodes follow
the same pattern, with their common centroid one pitch further left, at the
centre of MP3A. Every unit lies in the one row, so none is offset up or down.

.. list-table:: Distance of each load and cascode unit from its group's common centroid (channel centres, as drawn)
   :header-rows: 1

   * - Units
     - Offset across
     - Distance
   * - MP3A, MP3B
     - one pitch to either side
     - 5.63 um
   * - MP2A, MP2B
     - three pitches to either side
     - 16.89 um
   * - MP3CA, MP3CB
     - one pitch to either side
     - 5.63 um
   * - MP2CA, MP2CB
     - three pitches to either side
     - 16.89 um

A gradient that curves along the row is not cancelled: a bowl-shaped
variation moves MP2 against MP3 by the difference of its values at 16.89 um
and at 5.63 um from the centre. The row of units spans 45.0 um. MP1 and the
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
     - 8.9 fF
     - 18.9 fF
     - 5 fF
   * - ``INN``
     - 62.5 fF
     - 78.9 fF
     - 10 fF
   * - ``PU``
     - 6.3 fF
     - 21.8 fF
     - 20 fF
   * - ``A``
     - 12.6 fF
     - 26.9 fF
     - 20 fF
   * - ``D2``
     - 9.5 fF
     - 43.7 fF
     - 10 fF

The wiring of the whole cell is 371.9 fF (``mirdo_ea_core.wiring_fF``). Most
of ``INN`` is the gate wiring of its eight units (poly, local interconnect and
the metal1 strips over field, about 7 fF a unit, as ``INP`` has for one).
On ``TAPL``, with 571 kohm behind it at typical, 79 fF is a pole near 3.5 MHz,
far above the loop's unity-gain frequency. ``INN`` and ``INP`` run side by side
on metal3 to the right edge and couple by 7.2 fF.

In the extracted netlist (``build/extracted/mirdo_ea_core.spice``) the
internal nets keep their schematic names in lower case (``s``, ``d2``,
``d2ia``, ``d2ib``, ``a3ia``, ``a3ib``, ``vc``, ``nai``). The four nets between
the cascode and load units are labelled on their metal1 straps for this. The
sixteen dummies appear as devices with all four terminals on ``VSS``, and LVS
drops them on both sides.

dVGS at balance
---------------

The ``ea_balance`` testbench holds the block alone as the regulator biases
it. ``VB`` comes from a diode-connected VB unit on 25 nA that falls by
2.3e-3/K, the coefficient of the bias generator before its hybrid current
(-2.15e-3/K now); the rows were set with the earlier value. ``VIN`` is the corner's supply and
``INN`` is at 1.37 V. ``PU`` drives three PMOS units of W 20 um, L 4 um and
``A`` three NMOS units of W 2 um, L 20 um under self-cascodes of W 20 um,
L 2 um, as in ``mirdo_driver``, into one node held at ``VIN`` - 0.8 V. A DC
sweep of ``INP`` from 1.37 V to 1.77 V in 1 mV steps finds where the current
into that node changes sign, and ``benches/lib/balance.ctl`` prints
``dvgs_mv``, ``INP`` - ``INN`` there, by linear interpolation. The script
refuses a sweep with no crossing or more than one.

.. list-table:: dVGS at balance in mV, extracted layout (the schematic gives 0.01 mV more), each corner at its own supply
   :header-rows: 1

   * - Corner
     - Supply
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 3.3 V
     - 144.80
     - 168.97
     - 186.60
   * - ss
     - 1.9 V
     - 148.80
     - 173.16
     - 190.79
   * - ff
     - 3.7 V
     - 141.56
     - 165.53
     - 183.10
   * - sf
     - 1.9 V
     - 145.53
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

With the kit's mismatch (100 fixed-seed samples, tt, 27 C, extracted), dVGS
at balance spread from 157.7 mV to 182.6 mV with a sigma of 5.13 mV. The
first 20 of them give 157.7 mV to 178.5 mV and 5.32 mV. The figure holds the
pair, the amplifier's own mirrors and the six driver units of the testbench,
each drawn as a separate device. The same 100 seeds on the earlier drawing,
with MP2, MP3 and their cascodes as single W 20 um devices, gave a sigma of
4.88 mV (4.42 mV from the first 20). The kit scales every mismatch term by
1/sqrt(W L), so two W 10 um units in parallel vary as one W 20 um device.
The seeds fall on different devices once the device list changes, and the
difference between the two sigmas is within the sampling error of about 7%
for 100 samples. Times F0, 5.13 mV is 28 mV at VOUT, close to the untrimmed
sigma of the whole regulator (27.1 mV, row ``untrimmed_sigma``, from the
schematic with single load devices). The mismatch model knows nothing of the
placement, so gradients are not in it.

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
     - 1.60660 V / 1.60116 V
     - 1.60666 V / 1.60121 V
   * - dropout, sf
     - dropout at -40 C / 27 C / 85 C
     - 15.53 / 15.62 / 20.23 mV
     - 15.52 / 15.62 / 20.20 mV
   * - dropout, sf
     - tail headroom, lowest (-40 C)
     - 339.7 mV
     - 339.8 mV
   * - dropout, sf
     - pair headroom, lowest (-40 C)
     - 385.3 mV
     - 385.2 mV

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
     - the rows of ``signoff run signoff/mirdo_ea_core.toml`` (extracted),
       and ``signoff sim signoff/mirdo_ea_core.toml ea_balance --corner tt
       --at temp=-40,27,85 --schematic`` and the same at ss, ff, sf and fs
   * - mismatch spread
     - ``signoff sim signoff/mirdo_ea_core.toml ea_balance --corner tt
       --samples 100``, and ``--samples 20``
   * - MP1 as two W 10 um units
     - ``signoff sim signoff/mirdo.toml function --corner tt --schematic``
       with MP1 split in the schematic
   * - the regulator
     - ``signoff sim signoff/mirdo.toml function --corner tt`` and
       ``dropout --corner sf``, each also with ``--schematic``
