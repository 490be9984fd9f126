Drift after trim, stretch (60 ppm/C)
====================================

Rows ``drift_stretch`` and ``drift_stretch_mismatch``: printed, gating
nothing. Not met.

Best figure
-----------

From the CI run of ``signoff run signoff/mirdo.toml``, schematic: 72.9 ppm/C
at fs, 119.7 ppm/C at sf, and 139.3 ppm/C for the worst of the 20 mismatch
samples at tt (box method over -40 C to 85 C, 1.9 V and 3.7 V, 0 and
100 uA, worst of the four sweeps).

Analysis so far
---------------

The characterise bench (one pair unit against eight, the pnp and the tail
alone, tt, schematic; figures in the core's block note) gives a box drift of
73 ppm/C for VBE + F dVGS at the F of zero slope, with the W 1 um, L 20 um
unit used here. The residue is curvature, not slope, so a trim of F or of the
tail's coefficient alone cannot reach 60 ppm/C. A W 2 um unit gives 58 ppm/C
there, but its zero-slope output is 1.463 V, below the 1.6 V target.

Attempts
--------

None made yet. Each attempt will be recorded here with its run and figure.
