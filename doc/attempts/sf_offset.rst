Untrimmed output at sf
======================

Aim: the untrimmed output at sf within 40 mV of 1.6 V (function bench, 1.9 V,
-40 C, no load and 100 uA), with the sf drift after trim well inside the
150 ppm/C of ``drift_mismatch_sf``. Met with no load, missed by 1.3 mV at
100 uA.

Best figure
-----------

Function bench at sf, with the core and trim array extracted and the rest schematic: 1.5629 V with no load and 1.5587 V at
100 uA (1.5366 V and 1.5324 V before the hybrid bias current). The trim bench
gives 1.5724 V untrimmed at sf, 27 C, 3.3 V (1.540 V before), and after trim
a drift of 77.7 ppm/C at sf and 70.1 ppm/C to 103.5 ppm/C over the 20 sf
mismatch samples.

Analysis so far
---------------

The untrimmed output follows the tail current, 294 mV per e-fold. The tail is
a VB mirror of the bias current VB/R4 + VSG/R5, where VB is the gate-source
voltage of M29 (5 V NMOS) and VSG the source-gate voltage of MQ (5 V PMOS).
At sf and at fs the resistors read 13.8% high while the two threshold terms
move in opposite directions. The PMOS term's share therefore moves current
from one skewed corner to the other, and their mean stays near the 13.8% of
the resistors. With the VB unit at 25.05 nA at tt, the VB unit at sf and fs
relative to tt, at 3.3 V and 27 C, was:

.. list-table:: VB unit against the PMOS term's share, operating points of the cell, schematic
   :header-rows: 1

   * - PMOS share at tt
     - sf / tt
     - fs / tt
   * - 0 (before)
     - 0.805
     - 0.934
   * - 0.56
     - 0.888
     - 0.857
   * - 0.71
     - 0.903
     - 0.841
   * - 0.81
     - 0.917
     - 0.830

Above a share of 0.7 each further 0.05 raises sf by about 2 mV and lowers fs
by about as much, while the R4 unit grows towards 1.3 mm. The chosen share,
0.71, puts sf at -37 mV and fs at -50 mV with no load. The mean of sf and fs
stays near -13% of tt's current whatever the share, so both cannot be within
40 mV with resistors that read 13.8% high at both skewed corners.

The drift after trim depends less on the tail's value than on its
temperature coefficient. Samples that need low F codes drift most when the
curve already peaks on the cold side. Centring the curve (a tail coefficient
near -2.15e-3 /K at tt, against -2.29e-3 /K before) brought tt from 90.4 ppm/C
to 69.7 ppm/C, and MQ's inversion level sets that coefficient at every
corner.

Attempts
--------

Each attempt is the schematic netlist of the bias cell with the changes
listed, and the rest of the regulator unchanged.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Figure
     - Reason for the next step
   * - R4 and R5 of equal units (0.35 / 575 um), MQ W 4 um, L 6 um, CM
       2.1 pF
     - function at sf 1.5612 V (no load), 1.5569 V (100 uA); fs 1.5568 V;
       tail coefficient -2.30e-3 /K at tt and -2.34e-3 /K at sf
     - sf still 43 mV low at 100 uA, so the PMOS share was raised
   * - R4 unit 0.35 / 840 um, R5 unit 0.35 / 452 um (share 0.7), MQ W 3 um,
       L 6 um, CM 2.6 pF
     - trim at sf 98.5 ppm/C, 20 sf samples 73.8 ppm/C to 147.5 ppm/C, tt
       90.4 ppm/C; untrimmed 1.5738 V at sf, 27 C
     - the sf curve peaked at 10 C and the samples with the lowest F codes
       drifted most, 2.5 ppm/C inside the limit
   * - as above, R4 unit 897 um, R5 unit 484 um, MQ W 0.5 um, L 10 um
       (coefficient -2.03e-3 /K)
     - trim at sf 76.5 ppm/C, 20 sf samples 69.9 ppm/C to 136.7 ppm/C
     - too far: the samples with high F codes now drifted most
   * - as above, R4 unit 871 um, R5 unit 470 um, MQ W 1.5 um, L 10 um
       (coefficient -2.15e-3 /K)
     - trim at sf 78.0 ppm/C, 20 sf samples 71.7 ppm/C to 123.0 ppm/C, the
       worst samples at both ends of the F range
     - kept, with CM back at 2.1 pF, which shortened the regulator's
       start-up at sf, 85 C from 83.3 us to 69.8 us
   * - R4 unit 869 um, R5 unit 469 um, MQ W 1.5 um, L 10 um, CM 2.1 pF (the
       schematic)
     - function at sf 1.5629 V and 1.5587 V, fs 1.5502 V and 1.5458 V; trim
       at sf 77.7 ppm/C, tt 69.7 ppm/C; 20 samples 70.1 ppm/C to
       103.5 ppm/C at sf and 71.6 ppm/C to 99.4 ppm/C at tt
     - sf at 100 uA 1.3 mV outside 40 mV of 1.6 V; the next step would be a
       larger share, at the cost of fs and of resistor area
   * - share 0.81 (R4 unit 1327 um, R5 unit 398 um), operating points only
     - sf / tt 0.917, fs / tt 0.830
     - not built: about 4 mV more at sf for 4 mV less at fs, and R4 half as
       long again

Run
---

Function and trim benches, extracted core and trim array, rest schematic::

    signoff sim signoff/mirdo.toml function --corner sf
    signoff sim signoff/mirdo.toml function --corner fs
    signoff sim signoff/mirdo.toml trim --corner sf --samples 20 -j 2

The variants were run from copies of the netlists with the same benches.
The sample draws follow the netlist's device order, so the 20 samples of two
netlists are different draws, not the same dice on two circuits. The
shares and the VB-unit ratios are operating points of the cell with the
loads of ``bias_startup``, and the start-up figures come from
``signoff sim signoff/mirdo.toml startup --corner sf --at temp=85 --at
iload=1e-4``.
