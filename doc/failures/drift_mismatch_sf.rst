Drift over the limit on one mismatch sample at sf
=================================================

Seen
----

Of the 20 mismatch samples at sf, sample 7 drifted 174.3 ppm/C after trim,
above the 150 ppm/C of the ``drift_mismatch_sf`` row. It was trimmed to Vb
code -2 and F code -7 (1.59767 V at 27 C). Its four sweeps drifted 164.1 ppm/C
(1.9 V, no load), 174.3 ppm/C (1.9 V, 100 uA), 149.5 ppm/C (3.7 V, no load) and
160.5 ppm/C (3.7 V, 100 uA), with VOUT from 1.56598 V to 1.60502 V. The next
worst samples drifted 142.6 ppm/C and 142.4 ppm/C, and the sf corner without
mismatch 119.7 ppm/C.

Cause
-----

The sf corner's bias current, VB/R4 of a fast 5 V NMOS across a resistor
that reads high, was 19% below tt's and fell faster with temperature, so the
curve peaked near 7 C and the F trim corrected a 60 mV offset with the PTAT
slope. Mismatch then added to a corner that had little margin left. The
failure note on the low bias current at sf gives the analysis.

Fix
---

The bias current is now hybrid, VB/R4 plus the source-gate voltage of a
5 V PMOS across R5. The 20 sf samples drift 70.1 ppm/C to 103.5 ppm/C after
trim (trim bench, 20 samples at sf, extracted core and trim array, rest
schematic), the figure of the CI run in the README's table of results.

Run
---

``signoff sim signoff/mirdo.toml trim --corner sf --samples 20 -j 2``,
on the schematic before the fix, and with the core and trim array extracted
after it.
