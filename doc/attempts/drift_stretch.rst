Drift after trim, stretch (60 ppm/C)
====================================

Rows ``drift_stretch`` and ``drift_stretch_mismatch``: printed, gating
nothing. Not met.

Best figure
-----------

From the CI run on commit 7cf1014 (extracted core and trim array, rest
schematic): 69.7 ppm/C at tt, 77.7 ppm/C at sf, and 103.5 ppm/C for the worst
of the 20 mismatch samples at sf (box method over -40 C to 85 C, 1.9 V and
3.7 V, 0 and 100 uA, worst of the four sweeps).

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

.. list-table::
   :header-rows: 1

   * - Netlist
     - Figure
     - Reason for the next step
   * - Hybrid bias current, VB/R4 plus VSG/R5, tail coefficient about
       -2.15e-3 /K at every corner (made for the sf offset, see the attempts
       on the untrimmed output at sf)
     - 69.7 ppm/C (tt) to 77.7 ppm/C (sf) at the five corners, 99.4 ppm/C
       and 103.5 ppm/C the worst samples at tt and sf (before: 72.9 ppm/C to
       119.7 ppm/C, and 139.3 ppm/C)
     - the corners now sit near the characterise bench's 73 ppm/C of
       curvature, so the next attempt must cut curvature, not slope
