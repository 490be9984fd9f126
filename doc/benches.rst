Testbenches
===========

Each bench of ``signoff/mirdo.toml`` is a plain ngspice deck under
``benches/``, except the trim search (``benches/trim.tcl``), the function
and loop benches, which ``benches/settled.tcl`` runs, and the three peak benches (startup,
load_release, line_step), which ``benches/peak.tcl`` runs at the corner's
trimmed F code. Every deck feeds the
regulator from a source behind 1 ohm, loads it with ``bench_load`` (a kit NMOS
sink mirrored from ``{iload}`` beside 30 pF of cap_mim_m3_1) and ties the trim
pins low through 10 kohm unless the bench sets a code. The measurement
scripts in ``benches/lib/*.ctl`` are tested on signals with known answers in
``tests/measure.test``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - function
     - power-up, then an operating point from its last state, at the nominal
       code, tt, 0 and 100 uA
     - ``vout``, ``dvgs``
   * - trim
     - trim search at 27 C, 3.3 V, no load, then -40 C to 85 C in 5 C steps at
       1.9 V and 3.7 V, 0 and 100 uA (``doc/blocks/trim_bench.rst``)
     - ``vout_min``, ``vout_max``, ``drift_ppm``, ``vout_untrimmed``, codes,
       divider and pnp currents
   * - quiescent
     - power-up, then the mean input current over 300 us to 400 us, no load
     - ``iq_ua``
   * - dropout
     - input held at 3.3 V, then down to 1.5 V at about 1 V/ms, 100 uA
     - ``dropout_mv`` where VOUT is 2% below its value at 3.3 V; tail and pair
       drain voltages as the input passes 1.9 V
   * - loop
     - power-up, then series voltage and shunt current injection at
       ``SENSE`` (two AC runs, Middlebrook's combination)
     - ``pm_deg``, ``ugf_khz``, ``gain_db``
   * - startup
     - 0 to 3.3 V in 10 us, 200 us, at the trimmed F code
     - ``settle_us`` (last entry into 2% of the final value, from the ramp's
       start), ``vout_peak``, ``code_f``
   * - bias_startup
     - the bias generator alone, 0 to ``{vdd}`` in 10 us and 1 ms
     - ``settle_us`` from the end of the ramp
   * - psr
     - power-up, then a 10 mV, 10 kHz tone on the input from 200 us
     - ``psr_db`` by correlation with the tone over five periods from 300 us
   * - model
     - ``mirdo_vbe``, ``mirdo_ea_core`` and ``mirdo_trim`` alone, biased by
       ``mirdo_bias``; the whole regulator at 27 C, in dropout, and from
       -40 C to 85 C at 1.9 V and 3.7 V, 0 and 100 uA at the F code nearest
       1.6 V; then the compiled Verilog-A model at the same points
     - ``error_mv``, the fitted parameters, dropout figures of model and
       regulator (the behavioural model's block note)
   * - load_release
     - 100 uA to 0 in 1 ns and back, at the trimmed F code
     - ``vout_peak``, ``vout_dip``, ``code_f``
   * - line_step
     - input 3.7 V to 1.9 V and back at 0.33 V/us, in regulation, at the
       trimmed F code
     - ``vout_peak``, ``vout_dip``, ``code_f``
   * - codes
     - power-up at 1.9 V, then the trim pins count through the 32 F codes,
       40 us each
     - ``step_min_pct``, ``step_max_pct``, ``f_nominal``
   * - characterise
     - one pair unit against eight, the pnp and the tail's coefficient over
       temperature, without the rest of the regulator
     - ``f_zero_slope``, ``vout_zero_slope``, ``box_ppm_zero_slope``
   * - bias_restart
     - 10 uA, input 0 to ``{vdd}`` in 100 ns, a dip to 1.0 V for 50 us with
       10 us edges, then ``TRIM_VB`` 000 to 011 and 011 to 100 through
       10 kohm
     - ``settle_us`` (worst over the events, last entry into 2% of each
       window's final value, from the event; ``settle_events.ctl``),
       ``vout_peak``; each window must end within 10% of the output after
       power-up
   * - trim_pin
     - one trim input on its own ``mirdo_bias``, pin swept 0 to ``{vdd}``
       and back in 4 ms each way through 10 kohm
     - ``ipeak_na``, ``pin_threshold_v``, ``pin_threshold_fall_v``,
       ``undriven_pin_v``, ``ipulldown_na``

The small-signal benches need an operating point that is the regulator's
state. Newton and gmin stepping alone wander far out on the divider's
behavioural res_xhigh_po bodies, and the bias generator starts only from a
ramp, so ``settled.tcl`` first powers the circuit up in a transient, keeps its
last point, and gives that point to the operating point as nodesets. The
operating point must then agree with the power-up at every node named in the
bench's command, within 2 mV, or the run fails.

The power-up benches start from all nodes at 0 V (``uic``) with time steps of
0.5 us at most (2 us in the dropout bench, whose input moves at 1 V/ms), and
hold VOUT below VIN + 0.1 V over the run they keep; a transient that fails
that check is run again with 0.2 us steps. The dropout, psr, startup,
load_release and line_step benches hold the upper tap below VIN + 0.1 V in
the same way (``tap_supply.ctl``), because a false solution once put the tap 1.1 V above the
input with VOUT just below it.

The configuration of the drawn divider, ``signoff/mirdo_trim.toml``, has one
bench of its own, ``trim_steps``. It holds ``mirdo_trim`` alone between 1.6 V
at ``TOP`` and the emitter voltage at ``BOT``, counts its gates through the 32
F codes, 10 us each, from 0 V or ``{vdd}`` through 64 kohm, and prints
``step_min_pct``, ``step_max_pct`` and ``f_nominal`` by ``codes.ctl``. Before
that, ``taps.ctl`` checks that the taps lie in order between ``TOP`` and
``BOT`` at the end of every hold; it is tested in ``tests/taps.test``.

The configuration of the drawn error amplifier, ``signoff/mirdo_ea_core.toml``,
has one bench of its own, ``ea_balance``. It holds ``mirdo_ea_core`` alone with
``VB`` from a diode-connected VB unit on 25 nA (falling 2.3e-3/K), ``INN`` at
1.37 V, and ``PU`` and ``A`` driving three pull-up and three pull-down units
of ``mirdo_driver`` into a node held at ``{vdd}`` - 0.8 V. A DC sweep of
``INP`` finds where the current into that node changes sign, and
``balance.ctl`` prints ``dvgs_mv``, ``INP`` - ``INN`` there. It is tested in
``tests/balance.test``.

Run time
--------

The dropout bench takes time steps of up to 2 us on its 1 V/ms ramp, the psr
bench starts its tone at 200 us and reads five periods from 300 us, and the
loop bench powers up for 200 us before its operating point. CPU time is user
plus system time of ``/usr/bin/time`` around ``signoff sim
signoff/mirdo.toml BENCH --corner tt -j 1`` over all of the bench's runs at
tt, on the schematic, before and after these changes.

.. list-table::
   :header-rows: 1

   * - Bench (runs)
     - CPU before
     - CPU after
     - Figures before
     - Figures after
   * - dropout (3)
     - 153 s
     - 44 s
     - ``dropout_mv`` 13.445, 20.903, 28.400; ``tail_vds_mv`` 325.38,
       372.77, 401.72; ``pair_vds_mv`` 473.02, 555.36, 642.91
     - 13.419, 20.862, 28.361; the same; the same
   * - psr (4)
     - 84 s
     - 71 s
     - ``psr_db`` 13.285, 13.875, 8.905, 9.311
     - 13.288, 13.878, 8.901, 9.312
   * - loop (12)
     - 109 s
     - 92 s
     - ``pm_deg`` 77.871 to 100.69
     - every figure the same

Longer steps in the psr bench (1 us) moved ``psr_db`` by up to 0.06 dB, and
1 us steps in the loop bench's power-up met false solutions at 3.7 V, so
both keep 0.5 us.

CPU time by bench
-----------------

CI's run on commit 7cf1014 took 104.2 CPU-minutes in all (``.ci/run``'s
last line). signoff reports no time for each bench, so each was measured
again on the same commit and clean clone, one command at a time, as user
plus system time of ``/usr/bin/time`` around ``signoff sim
signoff/mirdo.toml BENCH -j 5`` at every corner and sample of the
configuration, with the core and trim array extracted. The two drawn cells'
configurations were timed around ``signoff run``, and the tests around
``tclsh tests/all.tcl``. These separate commands add up to 112.7
CPU-minutes, 8.5 more than the CI run. Each command repeats the set-up of a
run of its own, and the difference was not broken down further.

.. list-table::
   :header-rows: 1

   * - Bench or step
     - Runs
     - CPU-minutes
     - Share
   * - trim
     - 45
     - 56.7
     - 50%
   * - loop
     - 60
     - 9.6
     - 9%
   * - line_step
     - 20
     - 8.2
     - 7%
   * - startup
     - 20
     - 7.6
     - 7%
   * - dropout
     - 15
     - 6.8
     - 6%
   * - bias_restart
     - 15
     - 5.0
     - 4%
   * - psr
     - 20
     - 4.8
     - 4%
   * - load_release
     - 10
     - 4.4
     - 4%
   * - codes
     - 2
     - 3.2
     - 3%
   * - ``signoff run signoff/mirdo_ea_core.toml``
     - -
     - 2.6
     - 2%
   * - ``signoff run signoff/mirdo_trim.toml``
     - -
     - 1.2
     - 1%
   * - quiescent
     - 5
     - 1.0
     - 1%
   * - trim_pin
     - 15
     - 0.8
     - 1%
   * - function
     - 2
     - 0.4
     - 0%
   * - bias_startup
     - 20
     - 0.4
     - 0%
   * - model (timed apart, see below)
     - 5
     - 9.2
     - -
   * - ``tclsh tests/all.tcl``
     - -
     - 0.1
     - 0%
   * - characterise
     - 1
     - 0.0
     - 0%

The model bench came later. Timed the same way on commit 4212e46, its five
runs took 9.2 CPU-minutes, and its planted fault reruns it at every corner,
about as much again. The whole CI run now exceeds the 180 CPU-minute budget
(README, CI time), and the shares above were not measured again since.
