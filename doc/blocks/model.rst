Behavioural model (model/mirdo.va)
==================================

``model/mirdo.va`` is a Verilog-A model of ``mirdo`` for OpenVAF. It gives the
output of the regulated state over temperature, input, load and both trim
codes, the output near dropout down to 1.525 V of input at 27 C, and the
current drawn from the input. It has the pins of the subcircuit ``mirdo`` in
the same order. ``make model`` compiles it to
``build/model/mirdo.osdi``, which the configuration loads into every ngspice
run through ``[spice] osdi``. In a deck it is an OSDI instance of the module
``mirdo``:

.. code-block:: spice

   .model mirdo_va mirdo
   ndut vin vout 0 tf0 tf1 tf2 tf3 tf4 tvb0 tvb1 tvb2 mirdo_va f0=5.39 dvgs_27=0.1698

Every parameter is an instance parameter whose default is the fit at tt, so a
testbench passes the fit of its own corner on the instance line.

Equations
---------

The output follows the principle of the regulator, VOUT = VBE + F dVGS, with
each term fitted from a block simulated alone, and the terms near dropout
fitted from the regulator itself. With T in C and dT = T - 27 C:

.. code-block:: text

   b(V)    = (1 + tanh((V - pin_threshold) / pin_width)) / 2
   code_f  = b(TRIM_F0) + 2 b(TRIM_F1) + 4 b(TRIM_F2) + 8 b(TRIM_F3) - 16 b(TRIM_F4)
   code_vb = b(TRIM_VB0) + 2 b(TRIM_VB1) - 4 b(TRIM_VB2)
   x       = bias_a + (1 - bias_a) / (1 + vb_step code_vb)
   VBE     = vbe_27 + vbe_tc dT + vbe_tc2 dT^2 + vbe_code (code_f - code_fit)
             + vbe_bias (T_K / 300.15 K) ln x
   dVGS    = dvgs_27 + dvgs_tc dT + dvgs_tc2 dT^2 + dvgs_bias ln x
   F       = f0 + f_step code_f
   rise    = headroom (exp((vin_head - VIN) / head_scale)
             - exp((vin_head - vin_ref) / head_scale))
   s       = collapse_width ln(1 + exp((vin_collapse - VIN) / collapse_width))
   Vreg    = VBE + F (dVGS - r_gate ILOAD / gain) + line (VIN - vin_ref)
             + rise - collapse s^2
   Vdrop   = VIN - r_pass ILOAD
   k^2     = v_knee^2 + knee_load max(ILOAD, 0)
   VOUT    = (Vreg + Vdrop - sqrt((Vreg - Vdrop)^2 + k^2)) / 2
   IIN     = iq_27 (1 + iq_tc dT) + iq_line (VIN - vin_ref) + ILOAD

Each pin reads as b(V) of its voltage to VSS, so a code is a smooth function
of the pin voltages. TRIM_F4 and TRIM_VB2 are the sign bits
of two's complement codes, as in the transistor circuit. The model uses no
events, timers or delays, which OpenVAF does not simulate correctly.

x is the bias current relative to Vb code 0, and it acts on VBE through the
pnp's feed and on dVGS through the pair's tail. The load moves the pass gate
by r_gate per ampere, and the amplifier's finite gain turns that move into an
error at the pair's input, which F carries to the output.

Near dropout
~~~~~~~~~~~~

Below about 1.9 V of input the regulated level moves with the input in two
ways that the line term cannot follow. As the input nears the output, the
devices of the amplifier lose headroom and the reference rises, which ``rise``
describes. At tt, 27 C and no load the regulator's output rose by 4.8 mV from
1.9 V to 1.65 V, and at sf by 28 mV from 1.9 V to 1.675 V. Lower still, the
bias generator runs short of input, its current falls, and VBE and dVGS fall
with it. The output then falls about as the square of the input's shortfall
below ``vin_collapse``, which ``collapse`` s\ :sup:`2` describes with the
onset rounded over ``collapse_width``. At ss the regulator's output at 100 uA was
36 mV below its regulated level at 1.6 V and 286 mV below at 1.525 V, with the
pass gate at 0.44 V, far from the rail. Both terms vanish at ``vin_ref``.

VOUT is the smooth minimum of the regulated level and the pass device's drop,
so that (Vreg - VOUT)(Vdrop - VOUT) = k\ :sup:`2`/4. This is the regulation loop
with a finite gain. As the pass device leaves saturation, the gate drive that
it needs for the load grows about as the load over its drain-source voltage,
and the amplifier supplies that drive only with an output error of F / gain
times it. The product of the two distances is then proportional to the load,
so k\ :sup:`2` grows with ILOAD. ``v_knee`` is the width with no load, and a
sinking output keeps it. Deep in dropout the pass gate sits at the driver's
lowest level (0.179 V at tt, 1.575 V and 100 uA) and VOUT follows VIN less
``r_pass`` ILOAD and a small offset from the knee. ``r_pass`` is therefore an
effective resistance, fitted with the rest and not taken from the pass device
alone.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``VIN``
     - supply
     - input; draws IIN
   * - ``VOUT``
     - output
     - regulated output, ILOAD out of the pin
   * - ``VSS``
     - ground
     - reference of every pin voltage
   * - ``TRIM_F0`` to ``TRIM_F4``
     - input
     - F code, two's complement, ``TRIM_F4`` the sign
   * - ``TRIM_VB0`` to ``TRIM_VB2``
     - input
     - Vb code, two's complement, ``TRIM_VB2`` the sign

Parameters
----------

The tt values are those of ``signoff sim signoff/mirdo.toml model --corner tt
-j 1`` on the testbench of commit ``b49616a``, with the extracted core and
trim array and the rest of the cells from their schematics. They are the
defaults in ``model/mirdo.va``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted from
     - tt value
   * - ``vbe_27``, ``vbe_tc``, ``vbe_tc2``
     - pnp emitter voltage at 27 C and its slopes
     - quadratic fit of ``mirdo_vbe`` with ``mirdo_trim`` as its load, sense
       point at 1.6 V, bench F code, -40 C to 85 C
     - 0.691323 V, -1.90680 mV/K, -0.95954 uV/K\ :sup:`2`
   * - ``vbe_code``
     - VBE change per F code, through the divider current
     - slope over the 32 F codes at 27 C, same run
     - -27.39 uV
   * - ``code_fit``
     - F code at which VBE was fitted
     - the bench's F code
     - -1
   * - ``dvgs_27``, ``dvgs_tc``, ``dvgs_tc2``
     - pair gate-source difference at balance and its slopes
     - quadratic fit of ``mirdo_ea_core`` at balance into replica driver loads
       (below)
     - 169.799 mV, 352.47 uV/K, -445.3 nV/K\ :sup:`2`
   * - ``f0``, ``f_step``
     - feedback ratio at code 0 and per code
     - line through F = (1.6 V - VBE) / (TAPU - TAPL) at the 32 codes, 27 C
     - 5.390413, 0.0277455
   * - ``bias_a``, ``vb_step``
     - bias current against the Vb code, a + b / (1 + 0.065 k) with
       bias_a = a / (a + b)
     - current of one VB unit at the 8 Vb codes, 27 C
     - -0.0625, 0.065
   * - ``vbe_bias``
     - VBE per e-fold of bias current at 300.15 K
     - slope of VBE against ln of the VB unit current, 8 Vb codes
     - 21.246 mV
   * - ``dvgs_bias``
     - dVGS per e-fold of bias current
     - slope of dVGS against ln of the VB unit current, 8 Vb codes
     - 59.506 mV
   * - ``gain``
     - amplifier gain into the pass gate
     - gate move over the dVGS move between no load and the load, 27 C
     - 220.5 (46.87 dB)
   * - ``r_gate``
     - source-gate voltage of the pass device per ampere of load
     - ``mirdo_pass`` alone at the sense-point current and with the
       regulator's load added, 27 C
     - 2.256 kohm
   * - ``vin_ref``, ``vin_head``
     - inputs that the line and the rise are taken about
     - chosen
     - 3.3 V, 1.65 V
   * - ``line``
     - line transfer
     - dropout fit (below)
     - 1437.6 uV/V
   * - ``headroom``, ``head_scale``
     - reference's rise at ``vin_head``, and the fall of input over which it
       grows by e
     - dropout fit
     - 6.828 mV, 186.5 mV
   * - ``collapse``, ``vin_collapse``, ``collapse_width``
     - reference's fall per square volt of the input's shortfall, the input
       below which it sets in, and the width over which its onset is rounded
     - dropout fit
     - 22.37 /V, 1.5965 V, 26.45 mV
   * - ``r_pass``
     - effective resistance of the pass device deep in dropout
     - dropout fit
     - 104.41 ohm
   * - ``v_knee``, ``knee_load``
     - width of the join with no load, and its square per ampere of load
     - dropout fit
     - 0.1 mV (its bound), 1.813 V\ :sup:`2`/A (13.56 mV wide at the load)
   * - ``iq_27``, ``iq_tc``, ``iq_line``
     - input current with no load, its relative slope and its line
       slope
     - the regulator at 3.3 V and 27 C, the 3.7 V sweep ends, the 27 C
       line points
     - 2.7721 uA, -1.59e-3 /K, 4.97 nA/V
   * - ``pin_threshold``, ``pin_width``
     - trim pin level and the width of its step
     - chosen, between the pins' low and high levels
     - 0.8 V, 20 mV

The load term gives an output resistance of F r_gate / gain, 54.86 ohm at tt
(``model.rout_ohm``), against 53.43 ohm between the regulator's own 27 C points
at 0 and 100 uA.

The dropout fit is a least-squares fit (Levenberg-Marquardt) of the equations
above to the regulator's points at 27 C: 1.9 V, 3.3 V and 3.7 V with no load
and 100 uA, and the dropout points of the testbench. Each point is taken
against the regulator's own VOUT at 3.3 V and the same load, and at the input
pin, which lies 1 mV below the source at 100 uA. Each parameter is held
within bounds, which keeps every term in a physical range and stops the fit
from wandering where the points have no use for a term.

.. list-table:: Bounds of the dropout fit
   :header-rows: 1

   * - Parameter
     - Bounds
   * - ``head_scale``
     - 10 mV to 1 V
   * - ``collapse``
     - 0 and up
   * - ``vin_collapse``
     - 1.3 V to 1.8 V
   * - ``collapse_width``
     - 5 mV to 100 mV
   * - ``r_pass``
     - 1 ohm and up
   * - ``v_knee``
     - 0.1 mV and up
   * - ``knee_load``
     - 0 and up

Where a term has nothing to follow, its parameters end where the fit leaves
them and carry no meaning. With no load the regulated level meets the pass
device's drop with little rounding, so ``v_knee`` ends on its bound at every
corner but sf. At ss and fs the reference falls before the pass device
reaches the rail, so ``r_pass`` there is set by few points.

Testbench
---------

``benches/model.tcl`` is the command bench ``model``. It runs at every corner
and prints ``model.error_mv``, the row ``model_agreement`` (at most 10 mV),
and the dropout figures, which have no row. Every deck it runs includes the
corner's header and cells, sets one ngspice thread and runs in the run
folder. A failed simulation, an ngspice error line
or a figure that cannot be read stops it with a non-zero exit.

1. The regulator (``mirdo_core`` through ``benches/lib/regulator.tcl``) finds
   the F code nearest 1.6 V at 27 C, 3.3 V, no load and Vb code 0, by the
   bisection of the peak benches.
2. At that code it takes the regulator at 27 C at 1.9 V, 3.3 V and 3.7 V, with
   no load and 100 uA, and then from -40 C to 85 C in 5 C steps at 1.9 V and
   3.7 V, no load and 100 uA, in the order of the trim bench. The node
   voltages at 3.3 V and no load seed the block decks.
3. At 27 C and the same code it takes the dropout points: no load at 1.7 V,
   1.65 V and 1.6125 V, and 100 uA from 1.7 V down to 1.525 V in 25 mV steps,
   each load from the top down so that every point starts from its neighbour
   above. Every point is checked as the others are, its divider ratio
   included, and its input is read at the pin. The points stop at 1.525 V,
   because at ss and fs the bias generator stops near 1.5 V and the output
   then follows the input with the pass gate near VSS. Regula falsi on further
   points at 100 uA then finds where VOUT is 2% below its 3.3 V value, to
   within 50 uV.
4. ``benches/model/output.sp`` holds ``mirdo_bias`` at code 0, ``mirdo_vbe``
   and ``mirdo_trim`` on a sense point at 1.6 V, the divider's bottom on the
   emitter through a zero-volt source, and ``mirdo_pass`` alone in dropout. A
   ``dc temp`` sweep gives VBE, the taps, F, the divider current, the current
   of the sense point and the pass device's drop (``r_pass_vss_ohm``, for
   comparison only). Operating points at 27 C give F and VBE at all 32 F
   codes and VBE and a VB unit's current at all 8 Vb codes.
5. ``benches/model/amplifier.sp`` holds ``mirdo_bias`` at code 0 and
   ``mirdo_ea_core`` with three pull-up and three cascoded pull-down units
   written as in ``mirdo_driver`` (the cell itself is not in the deck).
   ``INN`` follows the lower tap of step 4 over temperature. A behavioural
   source moves ``INP`` until the current into the gate node is zero (a
   nullor of 1e10 V/A), and the gate node sits where ``mirdo_pass`` alone
   puts it for the current of the sense point from step 4. A ``dc temp`` sweep
   gives dVGS. At 27 C a second point with the regulator's load added to the
   pass device gives the gain and r_gate, and the 8 Vb codes give dVGS
   against the bias.
6. ``benches/lib/modelfit.tcl`` fits the parameters (least squares with
   scaled columns, and the dropout fit above) and the testbench checks its
   27 C points against its sweeps.
7. ``benches/model/regulator.sp`` runs the compiled model with the fitted
   parameters on its instance line (signoff points ``SPICE_USERINIT_DIR`` of
   a command bench at its start-up file, which loads the OSDI file, and a
   deck without it stops on the unknown model), the pins at the bench's code through
   10 kohm and the bench's own load (``bench_load``), at the inputs, loads
   and temperatures of steps 1 to 3. It also sweeps the source from 1.7 V to
   1.5 V in 0.5 mV steps at 100 uA and 27 C.
8. ``model.error_mv`` is the largest difference between the model's VOUT and
   the transistors' over the 110 points of steps 1 and 2, and
   ``model.dropout_error_mv`` the same over the 11 dropout points. Each
   point and every difference go to the run log.
9. ``model.dropout_mv_regulator`` and ``model.dropout_mv_model`` are VIN -
   VOUT at the input pin where VOUT is 2% below its own value at 3.3 V and
   100 uA, at 27 C, from the regulator's points and from the model's sweep
   (each by linear interpolation between the points around it). The dropout
   row defines its figure the same way, but on a transient falling at
   1 V/ms over -40 C to 85 C.

The fitted parameters are printed as figures of the bench (``vbe_27_v``,
``dvgs_27_mv``, ``f0``, ``gain_db``, ``rout_ohm``, ``line_uv_per_v``,
``headroom_mv``, ``vin_collapse_v``, ``r_pass_ohm``, ``knee_load_mv`` (the
knee's width at the load), ``code_f`` and others), with the largest residual
of each temperature fit (``vbe_fit_uv``, ``dvgs_fit_uv``), of the F line
(``f_fit_ppm``) and of the dropout fit (``dropout_fit_uv``).

Results
-------

Runs of ``signoff sim signoff/mirdo.toml model --corner CORNER -j 1`` on the
testbench of commit ``b49616a``, extracted core and trim array, rest
schematic. CPU time is user plus system time of ``/usr/bin/time`` around the
command. No operating point of these runs was taken again alone or from a
power-up transient.

.. list-table:: Regulated state
   :header-rows: 1

   * - Corner
     - F code
     - ``model.error_mv``
     - Worst point
     - ``dvgs_27_mv``
     - ``gain_db``
     - ``line_uv_per_v``
     - CPU
   * - tt
     - -1
     - 2.016
     - 1.9 V, 100 uA, -40 C
     - 169.80
     - 46.87
     - 1437.6
     - 98 s
   * - ss
     - -2
     - 2.216
     - 3.7 V, 100 uA, -40 C
     - 169.58
     - 46.95
     - 140.9
     - 117 s
   * - ff
     - -3
     - 2.054
     - 1.9 V, 100 uA, -40 C
     - 171.83
     - 46.71
     - 1414.4
     - 113 s
   * - sf
     - 6
     - 2.675
     - 1.9 V, 100 uA, -40 C
     - 163.68
     - 47.37
     - 1477.0
     - 108 s
   * - fs
     - 8
     - 2.204
     - 1.9 V, 100 uA, -40 C
     - 161.68
     - 46.78
     - 1134.7
     - 97 s

At every corner the largest error is at 100 uA and -40 C (at 1.9 V, at ss at
3.7 V), where the load term, taken at 27 C, puts VOUT 2.0 mV to 2.7 mV low.
With no load the model stays within 1.22 mV of the transistors (sf, 1.9 V,
-40 C). The line transfer comes from the dropout fit together with the rise
and the collapse, so it is the slope that leaves the 27 C points at 1.9 V,
3.3 V and 3.7 V best matched with them, not the slope through those points.

.. list-table:: Dropout at 27 C
   :header-rows: 1

   * - Corner
     - ``model.dropout_error_mv``
     - Worst point
     - ``model.dropout_mv_regulator``
     - ``model.dropout_mv_model``
     - ``vin_collapse_v``
     - ``r_pass_ohm``
     - ``knee_load_mv``
   * - tt
     - 0.512
     - 1.6 V, 100 uA
     - 13.248
     - 12.890
     - 1.5965
     - 104.41
     - 13.56
   * - ss
     - 0.627
     - 1.7 V, 100 uA
     - 41.478
     - 41.796
     - 1.5969
     - 74.71
     - 18.41
   * - ff
     - 0.553
     - 1.6 V, 100 uA
     - 11.191
     - 11.052
     - 1.6095
     - 94.82
     - 12.29
   * - sf
     - 0.942
     - 1.525 V, 100 uA
     - 14.219
     - 14.407
     - 1.7894
     - 140.49
     - 21.86
   * - fs
     - 0.401
     - 1.7 V, 100 uA
     - 17.407
     - 17.578
     - 1.5784
     - 53.53
     - 13.72

The model's dropout lies within 0.36 mV of the regulator's at every corner.
At ss the reference falls before the pass device reaches the rail, so the
dropout there is 41.5 mV against 11 mV to 17 mV elsewhere, and at ss and fs
``r_pass`` is set by few points. At sf the reference rises by 28 mV between
1.9 V and 1.675 V and the output then meets the pass device's drop. The fit
describes that steep rise with a large ``headroom`` (393 mV at 1.65 V, where
the output is already in dropout) less a collapse from 1.79 V, so the two
sets of parameters at sf have no meaning apart.

The planted fault ``tests/faults/driver_pulldown_unit_short.patch`` draws one
pull-down unit of ``mirdo_driver`` at half its length. The regulator then
settles with an offset at the pair's input, which no block run sees, because
the amplifier's deck writes its own driver loads. At tt the regulator read
1.6485 V even at the lowest F code (-16), and ``model.error_mv`` read
133.79 mV (3.7 V, no load, 85 C), so ``model_agreement`` fails. The run was
``signoff sim signoff/mirdo.toml model --corner tt -j 1`` on a copy of the
repository at commit ``b49616a`` with the patch applied, after ``make
netlists layout model``. At sf, on commit ``777d00d`` before the dropout
terms, the same fault read 136.64 mV.

What the model leaves out
-------------------------

* Dynamics. The model is static: no loop gain against frequency, no
  start-up, no transient response to load, line or code steps, and no noise.
* Dropout away from 27 C. The rise, the collapse and the join are fitted at
  27 C and have no temperature coefficient. At tt and -40 C the rise is
  larger: at 100 uA the regulator went from 1.5841 V at 1.9 V to 1.6013 V at
  1.625 V, against 1.5960 V to 1.5972 V at 27 C. The dropout row's largest
  figure (68.2 mV at fs and -40 C in the CI run) lies outside what the model
  describes.
* Dropout below 1.525 V. The bias generator stops near 1.44 V at tt and
  between 1.525 V and 1.475 V at ss and fs, and the output first collapses
  and then follows the input with the pass gate near VSS. At tt, 1.5 V and 100 uA the model gives 1.3930 V against the
  regulator's 1.3847 V.
* Loads between 0 and 100 uA in dropout. The knee's square is linear in the
  load between the two loads that it is fitted at. At 50 uA the fitted
  equations stay within 0.69 mV of the regulator from 1.55 V to 1.9 V at tt
  and 27 C, and within 1.04 mV with no load between the testbench's points.
* The input current's fall as the bias gives way (2.77 uA at 3.3 V and
  1.43 uA at 1.5 V at tt, 27 C and no load).
* Load and line against temperature. r_gate, the gain, the line transfer and
  the rise are taken at 27 C.
* F against temperature, and the F line's curvature (78 ppm at most at tt,
  0.04 mV at the output).
* VBE against the output voltage. It is fitted with the sense point at 1.6 V.
* Mismatch. The model has the corner's systematic values only.
* Input currents of the trim pins and the current of the pass device's
  gate clamp and feed-forward in the input current.

The figures on -40 C, below 1.525 V and at 50 uA come from scratch runs of the
regulator library and of the model's deck with the header and cells of the tt
run above (the 50 uA points in 12.5 mV steps), at F code -1.

Tests
-----

``tests/modelfit.test`` runs with ``make test``. It recovers known
polynomials in temperature and a line of F against the code, checks the
worst-point pick with the larger error given first and second, and fails on
empty, unequal, too short and garbled inputs to the fits and on garbled
ngspice output (``tests/cases/model/``). For the dropout it checks the
equations at known values (the pass device's drop, half the knee at the join,
the rise, the line and the collapse), recovers three known parameter sets
from points at the testbench's inputs and loads (near tt, a steep collapse
with twice the pass resistance and a falling line, and a steep rise with no
collapse), checks the least squares with and without a bound and the
dropout crossing, and fails on too few points, a garbled VOUT, a point
without its reference, points without a load and a VOUT above the input.
It compiles ``model/mirdo.va`` with openvaf into a temporary folder and runs
``tests/cases/model/model_known.sp`` in ngspice at known parameters: VBE + F
dVGS with no load within 10 uV, one F step up and one down with its sign, a
Vb step, the load term, the dropout line at 1.5 V and the temperature slopes.
A second instance checks the compiled dropout terms against the fit
library's equations within 0.1 uV at five points. Without openvaf or ngspice
these tests fail. There are 67 tests.
