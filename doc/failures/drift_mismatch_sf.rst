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

Not isolated. At 1.9 V and 100 uA the sample's output spans 34.5 mV over the
range, against 23.7 mV at the sf corner. The trim at 27 C sets VOUT alone,
so whatever mismatch moved the sample's temperature slope stays after trim.

Fix
---

None yet. The row stands open on the schematic.

Run
---

``signoff sim signoff/mirdo.toml trim --corner sf --samples 20 -j 2``,
schematic, with the locked limits that hold the three sf mismatch rows.
