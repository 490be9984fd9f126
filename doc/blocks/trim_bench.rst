Trim bench
==========

The trim bench chooses the trim code of one corner or mismatch sample the way a
production test would, at 27 C, 3.3 V and no load, and then holds that code
while temperature, input and load move. It is a Tcl command bench
(``benches/trim.tcl``) that drives ngspice in pipe mode, in one session for
the first operating point and one for the rest of the run. Trim codes, input
voltage and load change by ``alterparam`` and ``reset``, and temperature by
``dc temp`` analyses. Keeping the session keeps the kit's models from being
read again for every operating point, as finding DR-11 of the design review
of the mirdo plan requires. The operating-point
procedures are shared with the peak benches (see "Peak benches" below).

The method follows the Trim section of the mirdo architecture and findings DR-9
and DR-10 of the design review.

Testbench
---------

The deck is written into the run folder as ``trim.sp``. It includes the corner
header and the cell netlists that signoff supplies, then the regulator core and
the shared bench fixtures by absolute path. After the first operating point the
run goes on with ``trim_warm.sp``, the same deck with a ``.nodeset`` on every
node (see "Operating points").

.. list-table::
   :header-rows: 1

   * - Element
     - Connection
   * - ``xcore``
     - ``mirdo_core``, with its ``SENSE`` port fed from ``VOUT`` through the
       0 V source ``vsense``
   * - ``vvin``, ``rvin``
     - input source ``{vin}`` behind 10 ohm
   * - ``xload``
     - ``bench_load`` on ``VOUT``, sinking ``{iload}`` beside 30 pF
   * - ``vt*``, ``rt*``
     - one source per trim pin at ``{vin}`` times its bit (``tf0`` to ``tf4``,
       ``tvb0`` to ``tvb2``), each behind 10 kohm
   * - ``.nodeset``, ``ns*``
     - in ``trim_warm.sp`` only, one parameter a node

The pin sources are separate from ``vvin``, so the input current that the Vb
fit uses holds no pin drive current. The sense point feeds the pnp as well as
the divider, so ``i(vsense)`` is not the divider current. The divider current
is read instead from the head resistor of the one res_xhigh_po unit of
``mirdo_trim`` that ends on the cell's bottom port (see "Divider probe"). Only
``VOUT``, the two taps, the pnp emitter, ``i(vvin)``, that head resistor's
current and the emitter current ``ie`` of the kit device inside
``xcore.xvbe.xq1`` are saved.

The deck sets ``reltol`` to 1e-5, because with the default the output of this
circuit settles up to 0.2 mV away from the tighter solution. The bench
inherits signoff's ngspice start-up file through ``SPICE_USERINIT_DIR``
(including ``ngbehavior=hsa``), and its own ``.control`` block sets one thread
and a print width that keeps every table on one page.

Divider probe
-------------

``trim::divider_bottom`` finds the unit in the cell netlist at the start of
each run. It reads the schematic (units of ``sky130_fd_pr__res_xhigh_po``) and
the flat netlist that ``signoff extract`` writes (the schematic's port order,
renamed and renumbered devices, nets such as ``x1_n``), in upper or lower case
and across continuation lines. A unit of the kit's w = 1.41 um class
(``sky130_fd_pr__res_xhigh_po_1p41``) is a wrapper whose body is its instance
``x0``, so the probe gains one level. A unit with both ends on one net is a
dummy and does not count. Exactly one unit may end on the bottom port,
otherwise the run fails.

.. list-table::
   :header-rows: 1

   * - Unit on the bottom port
     - Vector
     - Sign
   * - ``XR44 BOT TAPL VSS sky130_fd_pr__res_xhigh_po ...``
     - ``@r.xcore.xtrim.xr44.rend1[i]``
     - -1
   * - ``X9 x1_n BOT VSS sky130_fd_pr__res_xhigh_po_1p41 l=20``
     - ``@r.xcore.xtrim.x9.x0.rend2[i]``
     - +1

The sign turns the vector into the current that flows down into the bottom
port. Two tests run ngspice on a flat netlist of each unit class with the
kit's models and check that the vector exists and equals the current that
the bottom source sinks. The extracted cases are written by hand to imitate
Magic's output, because no layout of ``mirdo_trim`` exists yet.

Trim search
-----------

Every search point is a one-point ``dc temp 27 27 1`` sweep at 3.3 V and no
load, so the header's corner temperature plays no part in it.

1. With F code 0, the input current ``I`` is measured at each of the eight Vb
   codes k = -4 to 3 and fitted by least squares as ``I = a + b x(k)``, with
   ``x(k) = 1 / (1 + 0.065 k)``, the share of the nominal R4 current at code k.
2. The Vb code whose bias part ``b x(k)`` is nearest the design value B0 is
   taken as the starting Vb code. B0 is 2.679 uA, the ``b`` of the tt fit of
   the schematic (``signoff sim signoff/mirdo.toml trim --corner tt``).
3. At that Vb code, the F code (k = -16 to 15) whose VOUT is nearest 1.6 V is
   found by bisection. Both ends of the range are measured, then codes are
   halved until two adjacent codes lie either side of 1.6 V. Where 1.6 V lies
   beyond an end, the neighbour of that end is measured instead. The codes
   measured must give VOUT monotonic in the code, otherwise the run fails.
4. Where the chosen code is an end of the F range and VOUT is still more than
   half a step from 1.6 V (the step being the VOUT difference to the
   neighbouring code), the next Vb code toward 1.6 V is taken and step 3 is
   repeated. The direction comes from the sign of the least-squares slope of
   VOUT against Vb code in step 1. The search stops at an end of the Vb range,
   and never returns to a Vb code already tried. Of all Vb codes tried, the one
   whose best VOUT is nearest 1.6 V is kept.

A tie between two codes goes to the code nearer zero, and then to the lower
code. Bisection measures 7 points at a Vb code where the exhaustive scan of
step 3 would measure 32, and gives the same code wherever VOUT is monotonic in
the F code.

Temperature sweeps
------------------

At the chosen codes, temperature is swept from -40 C to 85 C in 5 C steps at
1.9 V and 3.7 V, each with no load and with 100 uA (four sweeps). Two more
points at 3.3 V and no load, -40 C and 85 C, give the divider and pnp
currents. The pnp current is the emitter current of the kit device. It
includes the divider current, which enters the same node.

Each sweep starts from its own point at 25 C. These four points are taken
first, in the order 3.7 V no load, 3.7 V 100 uA, 1.9 V 100 uA, 1.9 V no load,
each from the one before (see "Operating points" for why). The other points of
a sweep are taken in ``dc temp`` analyses of up to 6 points going down
(20 C to -5 C, -10 C to -35 C, -40 C) and one of 12 points going up (30 C
to 85 C).

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Definition
   * - ``vout_min``, ``vout_max``
     - V
     - lowest and highest VOUT over the four sweeps
   * - ``drift_ppm``
     - ppm/C
     - box drift, worst of the four sweeps
   * - ``vout_untrimmed``
     - V
     - VOUT at 27 C, 3.3 V, no load, all trim codes 0
   * - ``code_f``, ``code_vb``
     -
     - chosen codes, signed
   * - ``vb_fit_bias_na``
     - nA
     - ``b x(code_vb)`` from the fit
   * - ``idiv_m40_ua``, ``idiv_85_ua``
     - uA
     - divider current at -40 C and 85 C, 3.3 V, no load
   * - ``ipnp_m40_ua``, ``ipnp_85_ua``
     - uA
     - pnp emitter current at -40 C and 85 C, 3.3 V, no load

The box drift of one sweep is ``1e6 (max - min) / (((max + min) / 2) T)``,
where T is the temperature span of the sweep (125 C).

Only these lines go to standard output, and only once every figure has been
formed. The fit constants, the Vb codes tried, each sweep's range and drift,
the count of points taken from a power-up transient and the run time go to
standard error. The whole
ngspice dialogue, with the time of each exchange, is kept in ``trim.log`` in
the run folder.

Operating points
----------------

The first point of a run (the Vb fit's first code) starts from ngspice's
junction guesses and needs gmin stepping, about 1500 Newton iterations. Every
later point starts from nodesets placed at a solution already found, and
needs about a dozen. The nodesets are moved by ``alterparam`` on their
parameters before each analysis, and ``reset`` applies them together with
the state. signoff's start-up file sets ngspice's HSPICE compatibility mode,
in which ngspice-45 does not continue a ``dc`` sweep from the previous point
but runs the full operating point at every point, so every point of a
multi-point ``dc temp`` analysis also starts from the analysis's nodesets.
The reasons and the runs are in "Slow and failing temperature sweeps" among
the failure notes.

The starting solution is the stored one nearest the point, weighed in this
order: the load, then temperature, then the Vb code, the F code and the
input. Three rules come from runs that fell back to gmin stepping:

* the pins, their buffers in ``mirdo_trim_in`` and the buffers' outputs get
  no nodesets, because from another code those nodes hold the wrong logic
  levels (at sf, Vb steps that flip two bits needed gmin stepping with them
  and 12 iterations without);
* a block of points ends 30 C below or 60 C above its nodesets (at tt,
  3.7 V, points 58 C above converged in a dozen iterations, 42 C below needed
  gmin stepping, and at sf 35 C below);
* the first point at 100 uA is taken at 3.7 V from the no-load point at
  3.7 V, because from no load at 1.9 V (and even to 1 uA) Newton failed from
  the nodesets, while at 3.7 V it converged in 13 iterations; where a block
  would start from a solution at another load, its first point is taken
  alone first.

Every point of the run is checked against what the circuit allows:

* ``VOUT``, both taps and the pnp emitter lie between 0 V and VIN;
* the divider is in order, ``VOUT`` above the upper tap, above the lower tap,
  above the emitter;
* the input current lies between 0 and 10 mA;
* the pnp current is positive and below the input current, since the pnp is
  fed from the output alone;
* the divider current is positive and no larger than the pnp current;
* the divider ratio ``(VOUT - emitter) / (upper tap - emitter)``, which only
  the F code sets, lies within 1% of the median of the points at the same code
  (the eight Vb points at F code 0, and the first sweep for the chosen codes,
  which also serves the other sweeps and the current points).

ngspice can report a converged point that fails these checks, because the
behavioural res_xhigh_po bodies let Newton settle on solutions of the models
that are not states of the circuit, and which point it reaches depends on the
path. A point that fails in a multi-point analysis, by a check or by an
ngspice error, is therefore taken again alone from the nearest solution, and
a point that fails alone is taken from a power-up transient at that
temperature: every node starts at 0 V (``uic``), the input ramps to its value
in 10 us, and the point is read at 600 us, provided VOUT moved less than
0.1 mV after 500 us and the point passes the checks. A point that fails every
way fails the run. A solution is stored as a start for later points only
once its point has passed the checks.

Each transient is put between two ``reset`` commands. A false point would be
the first guess of the next analysis, and after a ``uic`` transient ngspice
keeps the ``uic`` flag for the dc analyses that follow, which then settle up
to 0.8 mV away from the true point.

On a stand-in circuit whose operating points were made to fail above 52 C, or
to give a divider ratio 2% off at 55 C, the points taken from transients gave
the same figures as the operating points of the unmodified stand-in, to the
last printed digit except for the pnp current at 85 C, which came out 0.04 nA
lower. Where the fault acted in the transient too, the run failed. (These
runs were made with the bench as first written, whose points all started
from junction guesses.)

The bench exits with status 1, and prints no figure, when any of these occurs:

* a signoff variable, the header, the netlist, the core or the fixtures file is
  missing, the divider cell has no single res_xhigh_po unit on its bottom port,
  or ngspice cannot be started;
* ngspice stops, or a response outside the operating points holds an error, a
  missing vector, an aborted or interrupted analysis, a failed time step, or a source
  stepping that failed (after which ngspice falls back to a transient start
  that can settle anywhere);
* a printed value is missing, repeated or not a number, a point returns
  another temperature than was asked for, or a line that ``wrnodev`` wrote is
  garbled;
* an operating point fails every way;
* the fit is degenerate or its bias part is not positive, VOUT is not monotonic
  in the F code, or F runs out at a Vb code that does not move VOUT.

A singular matrix alone is not an error. The res_xhigh_po body gives one on the
first iteration of an operating point from junction guesses, before gmin
stepping solves it. Nor is the message "out of range for ^" from such a body:
gmin stepping tries points where the body's expression overflows, reports it
and goes on, and the point it finally returns is held to the checks above like
any other (at fs, -20 C, 3.7 V it agreed with the power-up transient's end to
0.1 mV).

Procedures and tests
--------------------

The procedures are in ``benches/lib/trimsearch.tcl`` (namespace ``trim``),
``benches/lib/ngspipe.tcl`` (namespace ``ngspice``),
``benches/lib/warmstart.tcl`` (namespace ``warm``) and
``benches/lib/benchdeck.tcl`` (namespace ``deck``). The session around them,
``benches/lib/regulator.tcl`` (namespace ``reg``), is tried by the bench runs
themselves. ``tclsh tests/all.tcl`` runs every test file in its own
interpreter and fails if any test fails or a file ends without its summary.
The printed outputs in ``tests/cases`` were captured from ngspice and, for the
garbled cases, edited by hand. The cell netlists there and the bench log
``bench_log.txt`` were written for the tests.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Tests
     - Known answers and failures
   * - ``trim::bits``
     - ``bits-*``
     - two's complement of both fields, codes beyond a field, a fractional code
   * - ``trim::divider_bottom``
     - ``divider-*``
     - the bottom unit written either way round and across a continuation line,
       two units or none on the bottom, a missing cell, an empty netlist, the
       w = 1.41 um wrapper in a schematic, flat extracted cells with renamed
       units, dummies on the bottom and elsewhere, the plain and the wrapped
       unit, two extracted units on the bottom, a dummy alone on the bottom;
       and in ngspice with the kit's models, the vector of each unit class
       against the current of the bottom source
   * - ``trim::check_point``
     - ``point-*``
     - a false tap at 312.5 V, VOUT at VIN, a negative emitter, reverse input
       current, a pnp carrying more than the input, a reverse pnp current, a
       divider current above the pnp current or reversed, a missing value, no
       voltages
   * - ``trim::divider_ratio``, ``trim::median``, ``trim::ratio_outliers``
     - ``ratio-*``, ``median-*``, ``outliers-*``
     - the ratio of a regulating point, a tap at the emitter, odd and even
       medians, a false point among sane ones, just inside and just outside the
       tolerance on both sides, a zero reference, garbled values
   * - ``trim::check_divider``
     - ``order-*``
     - taps above a collapsed output, swapped taps, an emitter above the lower
       tap, a missing value
   * - ``trim::box_drift_ppm``
     - ``box-*``
     - 20 mV over 125 C about 1.6 V is 100 ppm/C, rising and falling, twice the
       spread, an extreme inside the sweep, half the span, unequal lists, no or
       garbled values
   * - ``trim::worst_drift``
     - ``worst-*``
     - the larger of two drifts given first and second, four sweeps, a garbled
       or malformed sweep
   * - ``trim::fit_vb``
     - ``fit-*``
     - a and b from exact data in both code orders, a negative b, the rms of
       alternating 1 nA noise, too few points, one repeated code, garbled and
       unequal lists
   * - ``trim::choose_vb``
     - ``vb-*``
     - the code whose bias part equals B0, larger and smaller bias parts, both
       code orders, the end of the range, a negative or garbled b
   * - ``trim::nearest``
     - ``nearest-*``
     - the nearer value given first and second, both tie rules, garbled and
       empty input
   * - ``trim::choose_f``
     - ``f-*``
     - rising and falling VOUT, both code orders, low at the top code, high at
       the bottom code, within and just over half a step at an end, subsets of
       the range, an end without its neighbour
   * - ``trim::scan_f``
     - ``scan-*``
     - the pair around 1.6 V for rising and falling VOUT, the neighbour of an
       end, the same choice as a scan of every code over 16 cases, VOUT that
       folds back or does not move, a garbled end
   * - ``trim::search``
     - ``search-*``
     - F alone, Vb stepping up and down, the Vb range ending, no Vb direction,
       a bad start code, a garbled or failed measurement, the number of points
       measured
   * - ``warm::read_nodes``
     - ``nodes-*``
     - the node voltages of a point in order, a value of ``-nan``, a line that
       is no node voltage, a node twice, comments alone
   * - ``warm::nodeset_lines``, ``warm::alter_commands``, ``warm::without``
     - ``nodeset-*``, ``alter-*``, ``without-*``
     - one parameter a node, values in the order of the names whatever the
       order of the solution, a missing node, extra nodes left out, state
       nodes dropped in order, a pattern that matches nothing
   * - ``warm::nearest``
     - ``nearest-*``
     - the nearest temperature given first and last, ties to the later
       solution, the load outweighing temperature in both orders, a tie in
       the first number decided by the second, no solution, points of another
       length
   * - ``warm::blocks``
     - ``blocks-*``
     - the 5 C grid from 27 C, unsorted temperatures, an anchor on a point,
       unequal sizes, a change of step, an anchor beyond the range, a
       temperature twice, empty blocks on either side, a garbled temperature,
       no temperatures
   * - ``deck::parts``, ``deck::set_code``, ``deck::rooted``
     - ``parts-*``, ``code-*``, ``rooted-*``
     - title, body and control, no control, the F bits of 5, -1 and -16, the
       code line missing or twice, a code beyond the field, includes from the
       root
   * - ``deck::figures``, ``deck::errors``
     - ``figures-*``, ``errors-*``
     - echoed figures with measures left out, a figure of ``nan``, a figure
       twice, none, a clean log, an error line
   * - ``ngspice::parse_values``
     - ``values-*``
     - three values of a point in either order, a missing, garbled or repeated
       vector, empty output
   * - ``ngspice::check``
     - ``check-*``
     - a clean response, a missing vector, no circuit, a singular first
       iteration that gmin stepping solves, a point that source stepping
       solves, a point reached only by a transient start

Peak benches
------------

The peak rows (``startup_peak``, ``load_release_peak``, ``line_step_peak``,
and ``startup``, which shares its bench) are taken at the F code that a trim
at Vb code 0 gives the corner: the code nearest 1.6 V at 27 C, 3.3 V and no
load. ``benches/peak.tcl`` finds it with the bisection of the trim search
(``trim::scan_f``, both ends and then halving, 7 operating points) on the
operating points described above, then writes the bench deck with its F pins
at that code and runs it with ``ngspice -b`` at the row's temperature, input
and load. In those decks each F pin is driven through 10 kohm by an E source
at VIN times its bit, as a strap to the input would hold it, so no pin rises
above the input during a ramp; the Vb pins stay tied low. The run prints the
deck's echoed figures and ``code_f``, and fails on a non-zero exit or any
ngspice error line, as signoff treats a plain deck.

At sf the code is 14 (1.60163 V at 27 C), and the peaks rise by 36 mV to
94 mV over those at code 0. The table compares ``signoff sim
signoff/mirdo.toml BENCH --corner sf -j 1`` with the decks at code 0 (commit
``a93746b``) and with ``peak.tcl``, on the schematic; CPU times are user plus
system time over the runs of the corner, divided by their number.

.. list-table::
   :header-rows: 1

   * - Bench (runs)
     - CPU a run, code 0
     - CPU a run, code 14
     - Highest ``vout_peak``, code 0
     - Highest ``vout_peak``, code 14
   * - startup (4)
     - 9.7 s
     - 17.6 s
     - 1.8424 V (-40 C, no load)
     - 1.9361 V (-40 C, no load)
   * - load_release (2)
     - 16.2 s
     - 18.8 s
     - 1.7694 V (85 C)
     - 1.8370 V (85 C)
   * - line_step (4)
     - 10.9 s
     - 17.2 s
     - 1.8639 V (-40 C, no load)
     - 1.8998 V (-40 C, 100 uA)

The start-up time at sf rose from 65.8 us to 70.5 us (85 C, 100 uA).

Run time
--------

A run measures 8 points for the Vb fit and 7 for each Vb code that the F
search visits (15 where F alone reaches 1.6 V), the four 25 C points, 16
further analyses for the sweeps and the two current points. The first point
costs about 1500 Newton iterations and every other point about a dozen, so
the run is set by the overhead of each analysis: ``alterparam`` and ``reset``
of the nodeset parameters (about 0.35 s each), the analysis itself (0.1 s for
one point, up to 2 s for a block) and reading the models twice (1 s each).

The CPU times below are user plus system time of ``/usr/bin/time`` around the
``signoff sim`` command, on the schematic, with other work on the machine.
The earlier bench is the one of commit ``a93746b``, which took every point
from junction guesses.

.. list-table::
   :header-rows: 1

   * - Run
     - Earlier bench
     - This bench
   * - ``signoff sim signoff/mirdo.toml trim --corner tt --samples 0 -j 1``
     - 810 s
     - 41 s
   * - ``... --corner sf --samples 0 -j 1``
     - 857 s
     - 38 s
   * - ``... --corner ss``, ``ff``, ``fs`` (``--samples 0 -j 1``)
     - not run
     - 43 s, 39 s, 42 s
   * - sf sample 4, search started at Vb code -1 (F runs out twice)
     - 662 s
     - 53 s
   * - ``... --corner sf --samples 20 -j 2``, 21 runs
     -
     - 1126 s (54 s a run)

No operating point of these runs was taken again alone or from a power-up
transient, against four power-ups in the earlier bench's sample 4 run.

None of the 20 sf samples runs out of F with the design value B0 (each stays
at its starting Vb code), so the Vb branch was timed on sample 4 with B0 set
to 2.31 uA in a scratch copy of both benches, which starts the search at Vb
code -1 instead of -3. Both benches were run by hand in the same way, with
that sample's header and cells from the 20-sample run and signoff's start-up
file, and both visited Vb codes -1, -2 and -3 and chose F 10 at Vb -3, as the
normal run of that sample does.

Results
-------

Figures of the runs above, on the schematic. Codes are identical, VOUT agrees
to 5 uV and the drift to 0.03 ppm/C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, earlier
     - tt
     - sf, earlier
     - sf
     - sf sample 4 from Vb -1, earlier
     - sf sample 4 from Vb -1
   * - ``code_f``, ``code_vb``
     - -1, 0
     - -1, 0
     - -2, -3
     - -2, -3
     - 10, -3
     - 10, -3
   * - ``vout_untrimmed`` (V)
     - 1.606664
     - 1.606664
     - 1.540214
     - 1.540214
     - 1.489005
     - 1.489005
   * - ``vout_min`` (V)
     - 1.578344
     - 1.578344
     - 1.573169
     - 1.573169
     - 1.577249
     - 1.577249
   * - ``vout_max`` (V)
     - 1.602753
     - 1.602753
     - 1.601851
     - 1.601851
     - 1.599939
     - 1.599944
   * - ``drift_ppm`` (ppm/C)
     - 90.518
     - 90.518
     - 119.697
     - 119.701
     - 92.367
     - 92.394
   * - ``vb_fit_bias_na`` (nA)
     - 2678.603
     - 2678.605
     - 2674.584
     - 2674.586
     - 2684.837
     - 2684.793
   * - ``idiv_m40_ua``, ``idiv_85_ua`` (uA)
     - 0.27168, 0.35371
     - 0.27168, 0.35371
     - 0.23741, 0.30659
     - 0.23741, 0.30659
     - 0.22064, 0.29061
     - 0.22064, 0.29061
   * - ``ipnp_m40_ua``, ``ipnp_85_ua`` (uA)
     - 1.68558, 1.43896
     - 1.68558, 1.43896
     - 1.67503, 1.39230
     - 1.67503, 1.39230
     - 1.69359, 1.40298
     - 1.69359, 1.40298

The worst drift was at 1.9 V, 100 uA at tt and sf, and at 3.7 V, no load for
sample 4. The 5 C grid is kept: at about 40 s a run there was no need to test
a coarser one. No run was made on an extracted netlist, because no layout of
the regulator's cells exists yet.
