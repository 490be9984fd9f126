Bias current low at sf
======================

Seen
----

At sf the untrimmed output was 1.537 V with no load and 1.532 V at 100 uA
(function bench, 1.9 V, -40 C), against 1.607 V and 1.601 V at tt, and
1.540 V at 27 C and 3.3 V in the trim bench. After trim the sf corner drifted
119.7 ppm/C against 90.5 ppm/C at tt, and one of its 20 mismatch samples
drifted 174.3 ppm/C, above the 150 ppm/C of ``drift_mismatch_sf`` (see the
failure note on drift over the limit on one mismatch sample at sf).

Cause
-----

The bias current was ``VB``/R4 alone, the gate-source voltage of M29, a 5 V
NMOS, across a res_high_po resistor. At sf that NMOS is fast and the resistor
reads 13.8% high. At 3.3 V and 27 C ``VB`` was 0.747 V against 0.818 V at tt,
and the VB unit carried 20.16 nA against 25.05 nA (-19.5%). The amplifier's
tail is a VB mirror and the output moves about 294 mV per e-fold of tail
current, so the untrimmed output sat about 60 mV low. At equal tail current
the corners agree.

The tail current's temperature coefficient was -2.53e-3 /K at sf against
-2.29e-3 /K at tt (VB unit, -40 C to 85 C, 3.3 V). This tilted the sf curve
after trim so that it peaked at 5 C (1.9 V, 100 uA), against 15 C at tt. The trim then corrects the offset with the F
code, which also moves the PTAT slope, and the samples that needed the
lowest F codes drifted most.

Fix
---

The reference current is now the sum of two terms, ``VB``/R4 and the
source-gate voltage of a 5 V PMOS (MQ) across a second res_high_po resistor
R5, trimmed by the same gates as R4. At sf the PMOS is slow and balances the
fast NMOS, at fs the reverse. The PMOS term's share and MQ's inversion level
set the tail's coefficient, which is now -2.15e-3 /K at tt and -2.16e-3 /K at
sf. Its value at sf is 0.903 of tt's. The block note on the bias generator
describes the circuit, and the attempts on the untrimmed output at sf record
the variants tried.

With the fix, with the core and trim array extracted and the rest schematic: function at sf 1.5629 V (no load) and
1.5587 V (100 uA), 1.5724 V untrimmed at 27 C and 3.3 V, sf drift after trim
77.7 ppm/C, and the 20 sf mismatch samples 70.1 ppm/C to 103.5 ppm/C. The
untrimmed output at fs moved the other way, from 1.5776 V to 1.5502 V (no
load), and the 100 uA point at sf stays 1.3 mV outside 40 mV of 1.6 V (see
the attempts on the untrimmed output at sf).

Run
---

Extracted core and trim array, rest schematic, before and after the fix::

    signoff sim signoff/mirdo.toml function --corner sf
    signoff sim signoff/mirdo.toml function --corner fs
    signoff sim signoff/mirdo.toml function --corner tt
    signoff sim signoff/mirdo.toml trim --corner tt,sf --samples 0
    signoff sim signoff/mirdo.toml trim --corner sf --samples 20 -j 2

The sample drift before the fix is from the CI run of ``signoff run
signoff/mirdo.toml``. The peak temperatures come from the same trim bench
with each sweep's outputs printed. The VB-unit currents and coefficients are operating
points of the cell alone with the loads of ``bias_startup`` at 3.3 V and
-40 C, 27 C and 85 C.
