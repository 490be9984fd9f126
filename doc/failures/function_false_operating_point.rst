Function bench on a false operating point at crossed corners
============================================================

Seen
----

At the crossed corners, with the extracted divider, the function bench's
operating point gave 1.831 V at 100 uA against 1.653 V with no load (sf
devices, low resistors and capacitors), stopped with no value at 100 uA
(fs, hot), and voided a run with an overflow error in gmin stepping (ff,
hot, 1.9 V). The transient benches at the same corners regulated normally.

Cause
-----

The bench started its operating point from fixed nodesets. Newton and gmin
stepping wander far out on the divider's behavioural resistors, as the loop
bench had already shown, and the extracted divider's many internal nodes made
that worse.

Fix
---

``benches/settled.tcl`` runs the function deck as it runs the loop deck: a
power-up transient of 200 us, then the operating point from its last state,
which must stay within 2 mV of it at every node it names. At tt the figures
are unchanged (1.6066 V and 1.6012 V), and the bench costs 17 s of CPU.

Run
---

``tclsh benches/crossed/run.tcl`` (function), and ``signoff sim
benches/crossed/mirdo.toml function --corner sf_low_rc`` (also fs_hot,
ff_hot_low, ff_high_rc) after the fix, with the bias generator of VB/R4 alone,
extracted core and trim array, rest
schematic: 1.6211 V and 1.6168 V at sf_low_rc, 1.5797 V and 1.5725 V at
fs_hot, 1.5997 V and 1.5928 V at ff_hot_low, every run converged.
