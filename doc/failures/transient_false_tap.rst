False solution with the output at the input
===========================================

Seen
----

The line_step bench at fs, -40 C, 100 uA, F code 1 read a peak of 3.696 V,
and the run passed its check. VOUT had followed the input from the power-up
on (3.689 V at 40 us, 1.892 V at 120 us with the input at 1.9 V), while the
upper tap sat at 4.8 V, 1.1 V above the input. At F code 0 the same run had
regulated, with a peak of 1.884 V.

Cause
-----

The false solutions of the divider's behavioural res_xhigh_po bodies
described in "False solutions in power-up transients". This one put the tap,
not the output, above the input. The output stayed 4 mV below the input, so
the check that VOUT stays below VIN + 0.1 V let it pass.

Fix
---

The benches that power the regulator up (dropout, psr, startup,
load_release, line_step) also save the upper tap, run the transient again
with 0.2 us steps where it rises more than 0.1 V above the input, and fail
where it still does (``benches/lib/taps.ctl``). The rerun at 0.2 us
regulated, with a peak of 1.890 V. The codes and quiescent benches have the
output check alone.

Run
---

``signoff sim signoff/mirdo.toml line_step --corner tt,ss,ff,fs -j 2``,
schematic, then ``--corner fs`` after the fix.
