Dropout bench failed at its own end of sweep
============================================

Seen
----

In the CI run with both drawn cells extracted, the dropout bench at tt,
-40 C stopped with "taps out of order at the end of the run", so
tail_headroom and pair_headroom had no value there. Both the 2 us and the
0.2 us runs ended the same way.

Cause
-----

Not a false solution. The input swept down to 1.4 V, and at 1.405 V
(2.195 ms) the bias generator stopped. The pass-gate hold then held the gate
at the input and the output fell to 4 mV under the 100 uA load, with both
taps a few millivolts above ground in no order. The order check at the end of
the run read that as a false solution. The dropout point itself lies at
1.57 V input.

Fix
---

The sweep ends at 1.5 V, below every dropout point and above the input
where the bias stops. With the hybrid bias current that input is 1.437 V
(the same deck from the final CI run, swept on to 1.2 V).

Run
---

The failing point rerun as a deck from the CI run's folder
(``build/signoff/mirdo/spec/dropout/tt_temp_-40.0``), extracted core and
trim array, rest schematic, and ``signoff sim signoff/mirdo.toml dropout
--corner tt`` after the fix (dropout 13.4 mV to 28.5 mV, tail 325 mV, pair
474 mV, all three temperatures met).
