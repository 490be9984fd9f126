Planted driver fault gave the model row no value
================================================

Seen
----

In the CI run on commit cab33ea every row of ``signoff/mirdo.toml`` was met,
but the fault check failed: with ``driver_pulldown_unit_short`` planted, the
model testbench stopped at ss and sf with "least squares: no convergence in
400 iterations", so two of five runs of ``model_agreement`` gave no value and
no item went from pass to fail. tt, ff and fs read 120 mV and more.

Cause
-----

On the fault the output sits near 1.65 V even at F code -16, so most dropout
points lie deep in dropout and the dropout fit walked slowly along a flat
valley, still gaining more than 1e-8 of its cost in ten steps after 400
iterations. Once the fit returned, sf stopped again: its fitted dropout put
the model's 2% point below the end of the model's input sweep at 1.5 V.

Fix
---

Out of iterations, the least squares keeps its best point and says so on
stderr. The bench then judges the model those parameters give against the
transistors as always, so a poor fit can only raise ``model.error_mv``. The
model's dropout sweep runs on to 1.0 V. On a patched clone ``signoff sim
signoff/mirdo.toml model`` read 132.1 mV at ss and 135.2 mV at sf, and tt
without the fault read 2.016 mV as before.

Run
---

``.ci/run`` on cab33ea; ``signoff sim signoff/mirdo.toml model --corner ss``
and ``--corner sf`` on a clone with the patch applied; ``--corner tt`` on the
fixed bench.
