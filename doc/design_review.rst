Design review
=============

The plan was reviewed before any design work from the specification and the
plan alone, again later from the plan alone, and a third time from the
schematic design and its figures. Each finding below names the failing case,
what was changed, and the bench or run that now covers it. Severity is the
review's. Figures in the first two sections are from the schematic and name
their bench; the whole set is in the README's table of results.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 28 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - NMOS tap switches at 1.9 V are open, so M1's gate floats and VOUT runs to
       the input.
     - serious
     - F trimmed by five binary segments at the VOUT end of the divider, each
       shorted by a 5 V PMOS with its n-well on the divider top; taps fixed, no
       switch in a gate path. R4 switches at R4's grounded end.
     - codes bench at sf and fs (1.9 V, -40 C), rows trim_step_min and
       trim_step_max; trim bench at every corner.
   * - DR-2
     - The kit's pnp falls 1.6 mV/K to 1.9 mV/K and the 5 V NMOS has a large
       slope factor, so F = 10 tilts VOUT and misses 1.52 V.
     - serious
     - F, the pair's inversion level and the tail's coefficient chosen from the
       characterise bench: one unit of W 1 um, L 20 um against eight, a 200 nA
       tail falling 2.3e-3/K as the bias does, F for zero slope 5.62 at 27 C.
       F0 = 97/18 = 5.39 centres the whole regulator at 1.6 V.
     - characterise bench (characterise_f), function_typical, trim bench
       drift rows.
   * - DR-3
     - The loop cannot slew the gate with a 0.33 V/us input ramp; VOUT peaks
       at 2.1 V to 2.3 V.
     - serious
     - Feed-forward of Cff dVIN/dt into the gate through a PMOS mirror, enabled
       once the taps are up. The schematic reached 2.71 V before it was added.
     - startup bench at every corner and both loads, row startup_peak.
   * - DR-4
     - The slew-driven unity-gain frequency met the no-load output pole at ff,
       -40 C.
     - serious
     - Ip 300 nA, Cc 2.5 pF with 280 kohm, internal load 1.55 uA (pnp feed and
       divider); unity-gain frequency 29 kHz to 68 kHz over the corners. The
       68 kHz at ff, -40 C is above the plan's 60 kHz; the margin there is
       83 deg.
     - loop bench, 12 points at every corner (phase_margin).
   * - DR-5
     - A 100 uA to 0 release in 1 ns lifts VOUT by the pass device's VSG swing.
     - serious
     - Pass device of W 200 um, L 0.5 um, far past the dropout minimum.
     - load_release bench at every corner, row load_release_peak.
   * - DR-6
     - The tail leaves saturation at fs, -40 C with the taps near 1.2 V.
     - serious
     - Taps near 1.45 V at code 0; tail and pair drain voltages printed at
       1.9 V and 100 uA.
     - dropout bench at every corner and three temperatures, rows
       tail_headroom and pair_headroom (150 mV or more).
   * - DR-7
     - A bias cell that stacks an NMOS VGS on a PMOS VSG needs 2.5 V at fs,
       -40 C.
     - serious
     - Three-branch VGS/R4 cell in which each branch holds one VGS or VSG and
       a saturation voltage; Miller-compensated inner loop.
     - bias_startup at every corner, both ramps, -40 C and 85 C.
   * - DR-8
     - Small mirrors add 2.5 mV of input offset, beyond the F range.
     - serious
     - PMOS loads of W 20 um, L 4 um (80 um2), NMOS mirrors of 40 um2 with a
       wide top device, the pair's units of 20 um2; the Vb code extends the
       range where F runs out. The loads run in weak inversion, which the
       second review asked for.
     - trim bench with 20 mismatch samples (output, drift and untrimmed_sigma
       rows).
   * - DR-9
     - ngspice drops res_xhigh_po's temperature coefficient, and the divider
       current also biases the pnp.
     - serious in silicon, not seen by sign-off
     - Divider 0.3 uA; the pnp gets 1.25 uA from five VB units mirrored ten
       times from the sense point.
     - trim bench prints the divider and pnp currents at -40 C and 85 C.
   * - DR-10
     - Choosing the Vb code by total input current is ambiguous, and the
       range was short at fs.
     - minor
     - Input current fitted over the eight codes as a + b/(1 + 0.065 k); step
       6.45%, range -25.8% to +19.4%.
     - tests of the fit with a known answer (trimsearch.test); trim bench codes
       at every corner.
   * - DR-11
     - Separate ngspice starts for every trim point cost hours on 2 cores.
     - minor
     - One ngspice process for each corner or sample, codes by alterparam and
       temperature by a DC sweep.
     - CI duration in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 28 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After VIN falls to 1.9 V the feed-forward node sits at a junction
       clamp, and the return to 3.7 V at 0.33 V/us drives VOUT past 1.95 V.
     - serious
     - Held: 2.31 V in the schematic before the fix. A follower clamps the
       feed-forward node at its idle level, and its current on a falling input
       pulls the gate down through node A; dead bands of one PB unit keep both
       paths idle.
     - line_step bench at every corner, both loads, row line_step_peak.
   * - 2
     - No bench places the extracted amplifier and trim array in the
       regulator, so layout loading of the taps escapes the rows.
     - serious
     - Both cells are drawn, and their extracted netlists replace their
       schematics in every regulator bench. In the CI run every row is met
       on them. Against a run of every bench on the
       schematic, the rows without mismatch moved by under a tenth of their
       margins except bias_restart.vout_peak (1.872 V against 1.880 V); the
       mismatch rows moved more because the two netlists draw different
       samples (README, table of results).
     - every regulator bench of the CI run.
   * - 3
     - Strong-inversion PMOS loads leave the pair no headroom at sf, -40 C,
       1.9 V.
     - serious
     - Held: with L 20 um loads VOUT left regulation there (1.69 V). Loads
       are now W 20 um, L 4 um in weak inversion; the pair has 384 mV.
     - dropout bench, row pair_headroom.
   * - 4
     - A constant pull-down of 5% of Ip is too weak to start the regulator in
       100 us, and a stronger constant one leaves an offset.
     - serious
     - Held in principle. The pull-down is twelve VB units (equal to Ip) and
       is released as soon as either side of the pair conducts, so it leaves
       no offset.
     - startup bench at every corner, rows startup and startup_peak.

Third review
------------

Figures in this section are from the CI run named in the README's table of
results, with the core and trim array extracted, unless a bench run is
named.

.. list-table::
   :header-rows: 1
   :widths: 8 28 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - sf, 20 mismatch samples. The untrimmed output sits 60 mV low at sf,
       the F trim corrects that offset with the PTAT slope, and the corner
       drifts 120 ppm/C after trim (sample 7 of 20: 174.3 ppm/C).
     - serious
     - Held. The bias current VGS/R4 of a 5 V NMOS reads 19% low at sf,
       where that NMOS is fast and res_high_po high, and the tail's
       coefficient is steeper there. The reference current is now
       VGS/R4 of the NMOS plus VSG/R5 of a 5 V PMOS, so the skews cancel.
       Untrimmed at 27 C and 3.3 V, sf reads 1.5724 V (1.5402 V before),
       the tail falls near 2.15e-3/K at every corner, and after trim sf
       drifts 77.7 ppm/C and its 20 samples 70.1 to 103.5 ppm/C (CI run,
       extracted core and trim array, rest schematic).
     - rows drift_mismatch_sf, output_low_mismatch_sf and
       output_high_mismatch_sf (trim bench, 20 samples at sf).
   * - R2-2
     - An undriven trim pin at 0.6 V to 1.0 V puts both inverters of
       mirdo_trim_in into conduction, 6.6 uA at tt and 7.2 uA at ff.
     - moderate
     - Held. Each pin is held low by a few nanoamperes from a VB mirror, and
       each inverter draws its pull-up current through a PB unit. The pin
       levels from the trim_pin bench are in the datasheet. The circuit fault
       trim_in_uncapped_stage (one cap tied to VSS) draws 3.26 uA and fails
       the row.
     - trim_pin bench at every corner, row trim_pin_current.
   * - R2-3
     - Once mirdo_trim is extracted, the trim bench cannot find the
       divider's bottom unit, whose name, hierarchy and dummies differ from
       the schematic's, so every trim run fails.
     - serious
     - Held. The divider probe looks for the unit whose one end is ``BOT``
       under any name and level and skips dummies with both ends on one net.
       A test case cut from ``signoff extract`` output holds it.
     - trimsearch tests (tests/cases/divider_extracted.spice); every trim
       run of the CI run, which reads the extracted array.
   * - R2-4
     - fs, -20 C, a 0 to 3.7 V step: the bias cell latched off, and with
       the bias off nothing held the pass gate, so VOUT sat at 2.2 V.
     - serious
     - Held. The start-up fires whenever the cell's current is below about
       half its value, whatever the input did before, and a PMOS holds the
       pass gate at the input while the bias is off. Over every corner at
       -40 C, -20 C and 85 C the worst settling was 70.2 us and the highest
       output 1.872 V (sf, 85 C).
     - bias_restart bench (step, dip to 1.0 V, R4 code changes) at every
       corner and -40 C, -20 C and 85 C, rows bias_restart.settle_us and
       bias_restart.vout_peak.
   * - R2-5
     - A fault in a block that the model fits alone moves model and
       transistors together and is trimmed out, and a schematic patch to a
       drawn cell no longer reaches the rows.
     - serious
     - The layout fault tapl_one_unit_off moves TAPL one unit in
       mirdo_trim's Magic script and fails LVS. The circuit fault
       trim_in_uncapped_stage in mirdo_trim_in, which stays schematic, fails
       trim_pin_current. The model's fault driver_pulldown_unit_short
       draws one pull-down unit of mirdo_driver at half its length. The
       driver is in none of the model's block runs, which write their own
       driver loads, so only the whole regulator moves, and model_agreement
       fails (134.5 mV at tt against 2.3 mV without it).
     - [[fault]] entries of signoff/mirdo_trim.toml and signoff/mirdo.toml.
   * - R2-6
     - CI on a 2-core machine: 25 trim runs of 13 to 20 minutes each put
       the check far over 120 minutes.
     - serious
     - Held. Each operating point of the trim bench now starts from its
       neighbour's solution through a nodeset and needs about a dozen Newton
       iterations instead of about 1500. A trim run at tt took 41 s of CPU
       against 810 s before. The CI run took 104.2 CPU-minutes, and the 45
       trim runs, timed again on the same commit, 56.7 (about 76 s each).
     - .ci/run's printed wall and CPU time; doc/benches.rst.
   * - R2-7
     - The peak rows ran at code 0, while a trimmed part at sf sits up to
       60 mV higher.
     - moderate
     - Held. startup, load_release and line_step find the F code nearest
       1.6 V at 27 C by bisection at Vb 0 inside the bench, then run at that
       code. bias_restart changes the R4 code while the regulator runs.
     - rows startup_peak, load_release_peak, line_step_peak and
       bias_restart.vout_peak.
   * - R2-8
     - 10 ms input ramp to 1.9 V, sf, -40 C. The output follows the input
       above 1.68 V until the loop takes over.
     - minor
     - Not changed. Stated in the datasheet (Input below range).
     - No bench ramps the input slowly.
