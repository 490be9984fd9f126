Behavioural model (model/mirdo.va)
==================================

``model/mirdo.va`` is a Verilog-A model of ``mirdo`` for OpenVAF. It gives the
output of the regulated state over temperature, input, load and both trim
codes, and the current drawn from the input. It has the pins of the
subcircuit ``mirdo`` in the same order. ``make model`` compiles it to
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
each term fitted from a block simulated alone. With T in C and dT = T - 27 C:

.. code-block:: text

   b(V)    = (1 + tanh((V - pin_threshold) / pin_width)) / 2
   code_f  = b(TRIM_F0) + 2 b(TRIM_F1) + 4 b(TRIM_F2) + 8 b(TRIM_F3) - 16 b(TRIM_F4)
   code_vb = b(TRIM_VB0) + 2 b(TRIM_VB1) - 4 b(TRIM_VB2)
   x       = bias_a + (1 - bias_a) / (1 + vb_step code_vb)
   VBE     = vbe_27 + vbe_tc dT + vbe_tc2 dT^2 + vbe_code (code_f - code_fit)
             + vbe_bias (T_K / 300.15 K) ln x
   dVGS    = dvgs_27 + dvgs_tc dT + dvgs_tc2 dT^2 + dvgs_bias ln x
   F       = f0 + f_step code_f
   Vreg    = VBE + F (dVGS - r_gate ILOAD / gain) + line (VIN - vin_ref)
   Vdrop   = VIN - r_pass ILOAD
   VOUT    = (Vreg + Vdrop - sqrt((Vreg - Vdrop)^2 + v_knee^2)) / 2
   IIN     = iq_27 (1 + iq_tc dT) + iq_line (VIN - vin_ref) + ILOAD

Each pin reads as b(V) of its voltage to VSS, so a code is a smooth function
of the pin voltages. TRIM_F4 and TRIM_VB2 are the sign bits
of two's complement codes, as in the transistor circuit. The model uses no
events, timers or delays, which OpenVAF does not simulate correctly.

x is the bias current relative to Vb code 0, and it acts on VBE through the
pnp's feed and on dVGS through the pair's tail. The load moves the pass gate
by r_gate per ampere, and the amplifier's finite gain turns that move into an
error at the pair's input, which F carries to the output. The smooth minimum
joins regulation to the dropout line, where VOUT follows VIN less the pass
device's drop. It takes 4 uV off VOUT with 1.7 V of headroom and 0.02 mV with
0.3 V.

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
-j 1`` on the testbench of commit ``556d135``, with the extracted core and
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
   * - ``line``, ``vin_ref``
     - line transfer and the input it is taken about
     - slope of the regulator's VOUT over 1.9 V, 3.3 V and 3.7 V, no load,
       27 C
     - 418.0 uV/V, 3.3 V
   * - ``r_pass``
     - pass device resistance in dropout
     - ``mirdo_pass`` alone, gate at VSS, 1.5 V in, 100 uA out, 27 C
     - 106.06 ohm
   * - ``v_knee``
     - width of the join between regulation and dropout
     - chosen
     - 5 mV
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

Testbench
---------

``benches/model.tcl`` is the command bench ``model``. It runs at every corner
and prints ``model.error_mv``, the row ``model_agreement`` (at most 10 mV).
Every deck it runs includes the corner's header and cells, sets one ngspice
thread and runs in the run folder. A failed simulation, an ngspice error line
or a figure that cannot be read stops it with a non-zero exit.

1. The regulator (``mirdo_core`` through ``benches/lib/regulator.tcl``) finds
   the F code nearest 1.6 V at 27 C, 3.3 V, no load and Vb code 0, by the
   bisection of the peak benches.
2. At that code it takes the regulator at 27 C at 1.9 V, 3.3 V and 3.7 V, with
   no load and 100 uA, and then from -40 C to 85 C in 5 C steps at 1.9 V and
   3.7 V, no load and 100 uA, in the order of the trim bench. The node
   voltages at 3.3 V and no load seed the block decks.
3. ``benches/model/output.sp`` holds ``mirdo_bias`` at code 0, ``mirdo_vbe``
   and ``mirdo_trim`` on a sense point at 1.6 V, the divider's bottom on the
   emitter through a zero-volt source, and ``mirdo_pass`` alone in dropout. A
   ``dc temp`` sweep gives VBE, the taps, F, the divider current, the current
   of the sense point and the pass device's drop. Operating points at 27 C
   give F and VBE at all 32 F codes and VBE and a VB unit's current at all 8
   Vb codes.
4. ``benches/model/amplifier.sp`` holds ``mirdo_bias`` at code 0 and
   ``mirdo_ea_core`` with three pull-up and three cascoded pull-down units
   written as in ``mirdo_driver`` (the cell itself is not in the deck).
   ``INN`` follows the lower tap of step 3 over temperature. A behavioural
   source moves ``INP`` until the current into the gate node is zero (a
   nullor of 1e10 V/A), and the gate node sits where ``mirdo_pass`` alone
   puts it for the current of the sense point from step 3. A ``dc temp`` sweep
   gives dVGS. At 27 C a second point with the regulator's load added to the
   pass device gives the gain and r_gate, and the 8 Vb codes give dVGS
   against the bias.
5. ``benches/lib/modelfit.tcl`` fits the parameters (least squares with
   scaled columns) and the testbench checks its 27 C points against its
   sweeps.
6. ``benches/model/regulator.sp`` runs the compiled model with the fitted
   parameters on its instance line (signoff points ``SPICE_USERINIT_DIR`` of
   a command bench at its start-up file, which loads the OSDI file, and a
   deck without it stops on the unknown model), the pins at the bench's code through
   10 kohm and the bench's own load (``bench_load``), at the inputs, loads
   and temperatures of steps 1 and 2.
7. ``model.error_mv`` is the largest difference between the model's VOUT and
   the transistors' over those 110 points. Its point and every difference go
   to the run log.

The fitted parameters are printed as figures of the bench (``vbe_27_v``,
``dvgs_27_mv``, ``f0``, ``gain_db``, ``rout_ohm``, ``line_uv_per_v``,
``code_f`` and others), with the largest residual of each temperature fit
(``vbe_fit_uv``, ``dvgs_fit_uv``) and of the F line (``f_fit_ppm``).

Results
-------

Runs of ``signoff sim signoff/mirdo.toml model --corner CORNER -j 1`` on the
testbench of commit ``556d135``, extracted core and trim array, rest
schematic. CPU time is user plus system time of ``/usr/bin/time`` around the
command.

.. list-table::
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
     - 2.254
     - 1.9 V, 100 uA, -40 C
     - 169.80
     - 46.87
     - 418.0
     - 92 s
   * - ss
     - -2
     - 2.326
     - 1.9 V, 100 uA, -40 C
     - 169.58
     - 46.95
     - 409.7
     - 108 s
   * - ff
     - -3
     - 2.309
     - 1.9 V, 100 uA, -40 C
     - 171.83
     - 46.71
     - 385.8
     - 84 s
   * - sf
     - 6
     - 3.055
     - 1.9 V, 100 uA, -40 C
     - 163.68
     - 47.37
     - -349.1
     - 94 s
   * - fs
     - 8
     - 2.335
     - 1.9 V, 100 uA, -40 C
     - 161.68
     - 46.78
     - 1320.7
     - 93 s

At every corner the largest error is at 1.9 V, 100 uA and -40 C, where the
load term, taken at 27 C, puts VOUT 2.3 mV to 3.1 mV low. With no load the
model stays within 1.9 mV of the transistors (1.83 mV at sf, -40 C).

The planted fault ``tests/faults/driver_pulldown_unit_short.patch`` draws one
pull-down unit of ``mirdo_driver`` at half its length. The regulator then
settles with an offset at the pair's input, which no block run sees, because
the amplifier's deck writes its own driver loads. At tt the regulator read
1.6485 V even at the lowest F code (-16), and ``model.error_mv`` read
134.54 mV (3.7 V, no load, 85 C), so ``model_agreement`` fails. At sf it read
136.64 mV. Both runs were ``signoff sim signoff/mirdo.toml model`` on a copy of
the repository at commit ``777d00d`` with the patch applied, after ``make
netlists layout model``.

What the model leaves out
-------------------------

* Dynamics. The model is static: no loop gain against frequency, no
  start-up, no transient response to load, line or code steps, and no noise.
* Dropout as the regulator has it. The model's drop is the pass device's
  with its gate at VSS, 10.6 mV at 100 uA, but the driver does not pull the
  gate that far. The regulator at tt, 1.5 V, 100 uA and F code -1 gave
  1.3847 V against the model's 1.489 V (a scratch run of the regulator
  library with the header and cells of the tt run above, the point taken
  from a power-up transient after its operating point failed).
* Load and line against temperature. r_gate, the gain and the line transfer
  are taken at 27 C, and the line transfer at no load only.
* F against temperature, and the F line's curvature (78 ppm at most at tt,
  0.04 mV at the output).
* VBE against the output voltage. It is fitted with the sense point at 1.6 V.
* Mismatch. The model has the corner's systematic values only.
* Input currents of the trim pins and the current of the pass device's
  gate clamp and feed-forward in the input current.

Tests
-----

``tests/modelfit.test`` runs with ``make test``. It recovers known
polynomials in temperature and a line of F against the code, checks the
worst-point pick with the larger error given first and second, and fails on
empty, unequal, too short and garbled inputs to the fits and on garbled
ngspice output (``tests/cases/model/``). It compiles ``model/mirdo.va`` with
openvaf into a temporary folder and runs ``tests/cases/model/model_known.sp``
in ngspice at known parameters: VBE + F dVGS with no load within 10 uV, one F
step up and one down with its sign, a Vb step, the load term, the dropout line
at 1.5 V and the temperature slopes. Without openvaf or ngspice these tests
fail.
