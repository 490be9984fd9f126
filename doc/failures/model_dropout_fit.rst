Dropout fit without bounds
==========================

Seen
----

The first dropout fit had the pass device's resistance, the knee and the
reference's rise only. At ss the model testbench stopped with "can't use
non-numeric floating-point value as operand of -" in the fit, and on the
planted driver fault at tt with "knee_load fitted at -0.169, not positive",
so ``model_agreement`` gave no value. Without bounds, a fit of the later form
on the sf points also ran 400 iterations without converging.

Cause
-----

At ss the output below 1.65 V follows the reference's fall while the pass gate
stays at 0.44 V to 0.46 V, which no term of that form could follow, and the
least squares ran to parameters where an exponential overflowed in a
derivative. On the fault the regulator sits near 1.65 V even at the lowest F
code, so most of its dropout points lie deep in dropout, and the best fit of
that form narrowed the knee with load. At sf, where the bias never gives way down to 1.45 V, the
collapse term walked off to an onset of 6 V and a width of 1.4 V, standing in
for the line.

Fix
---

The reference's fall has a term of its own, and the fit holds each parameter
within bounds (``knee_load`` and the collapse from 0 up, the onset from 1.3 V
to 1.8 V, the widths within set ranges). A parameter that the descent pushes
past a bound is held for that step. The fault now gives a value and fails
``model_agreement`` (133.79 mV at tt).

Run
---

``signoff sim signoff/mirdo.toml model --corner ss -j 1`` before and after the
change, and the same at tt on a copy of the repository with
``tests/faults/driver_pulldown_unit_short.patch`` applied; the fit library
run by hand on the sf scratch points. Extracted core and trim array, rest
schematic.
