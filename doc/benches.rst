Testbenches
===========

Each bench of ``signoff/mirdo.toml`` is a plain ngspice deck under
``benches/``, except the trim search (``benches/trim.tcl``) and the two
small-signal benches, which ``benches/settled.tcl`` runs. Every deck feeds the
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
     - operating point at the nominal code, tt, 0 and 100 uA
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
     - input held at 3.3 V, then down to 1.4 V at about 1 V/ms, 100 uA
     - ``dropout_mv`` where VOUT is 2% below its value at 3.3 V; tail and pair
       drain voltages as the input passes 1.9 V
   * - loop
     - power-up, then series voltage and shunt current injection at
       ``SENSE`` (two AC runs, Middlebrook's combination)
     - ``pm_deg``, ``ugf_khz``, ``gain_db``
   * - startup
     - 0 to 3.3 V in 10 us, 200 us
     - ``settle_us`` (last entry into 2% of the final value, from the ramp's
       start), ``vout_peak``
   * - bias_startup
     - the bias generator alone, 0 to ``{vdd}`` in 10 us and 1 ms
     - ``settle_us`` from the end of the ramp
   * - psr
     - power-up, then a 10 mV, 10 kHz tone on the input for ten periods
     - ``psr_db`` by correlation with the tone
   * - load_release
     - 100 uA to 0 in 1 ns and back
     - ``vout_peak``, ``vout_dip``
   * - line_step
     - input 3.7 V to 1.9 V and back at 0.33 V/us, in regulation
     - ``vout_peak``, ``vout_dip``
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
0.5 us at most, and hold VOUT below VIN + 0.1 V over the run they keep; a
transient that fails that check is run again with 0.2 us steps.
