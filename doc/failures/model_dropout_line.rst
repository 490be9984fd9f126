Model dropout from the pass device alone
========================================

Seen
----

With its dropout taken from ``mirdo_pass`` alone (gate at VSS, 106.1 ohm) and
joined to the regulated level over a fixed 5 mV, the model gave 1.489 V at
1.5 V, 100 uA, 27 C and tt, where the regulator gave 1.3847 V.

Cause
-----

Three effects that the pass device alone does not have. As the input nears
the output, the reference rises (4.8 mV at tt with no load from 1.9 V to
1.65 V, 28 mV at sf from 1.9 V to 1.675 V). As the pass device leaves
saturation, the loop needs more gate drive for the same load, and the
amplifier's finite gain turns that drive into an output error, so the join is
some 14 mV wide at 100 uA. Below
about 1.6 V at tt and 1.65 V at ss and fs, the bias generator runs short of
input, its current falls (the regulator's quiescent current fell from 2.77 uA
at 3.3 V to 1.43 uA at 1.5 V at tt) and the reference falls with it. At tt
and 1.5 V the pass gate was back at 0.46 V, so most of the 104 mV of the
mismatch was the reference's fall, not the pass device.

Fix
---

The regulated level has a rise and a fall against the input, and the join
widens with the load. All of them are fitted from the regulator's own points
at 27 C down to 1.525 V, and the testbench reports the model's error over
those points and both dropout figures. Below 1.525 V the model is not fitted.

Run
---

Scratch runs of the regulator library with the header and cells of ``signoff
sim signoff/mirdo.toml model --corner tt`` (and hand-written headers of the
other corners), extracted core and trim array, rest schematic: 100 uA and no
load, 27 C, 3.3 V and 1.9 V down to 1.45 V. Then ``signoff sim
signoff/mirdo.toml model`` at every corner after the change.
