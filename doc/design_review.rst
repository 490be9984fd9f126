Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan, and again later from the plan alone. Each finding
below names the failing case, what was changed, and the bench or run that now
covers it. Severity is the review's. Figures are from the schematic and name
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
       schematics in every regulator bench. With both, function (tt) and
       dropout (sf) agree with the schematic within 0.1 mV. The whole run is
       still to be made.
     - every regulator bench, and pending (extracted_regulator).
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
