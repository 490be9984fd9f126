Bias generator lost after an input step
=======================================

Seen
----

The trim bench's fallback power-up first stepped VIN from 0 V to 3.7 V at
t = 0 (fs, -20 C, 100 uA, trimmed code). VB ran up to 1.27 V, fell to 7 mV
within about 40 us, and stayed there for about 650 us while VOUT sat at
2.2 V, before leakage restarted the cell and VOUT returned to 1.591 V. With
the input ramped in 10 us, as in the start-up row, the same point settles to
1.591 V in 50 us.

The same start-up also failed on an input dip. With 10 uA of load, VIN
falling from 1.9 V to 1.0 V for 50 us and back (10 us edges) left the cell
at picoamperes, and 230 us after the input's return VOUT was 0.656 V at sf,
-40 C and 0.879 V, still falling, at ss, -40 C.

Cause
-----

The start-up device MS pushes node Y up until the PB units charge node XN.
On a step the push lasts long enough that VB overshoots through the Miller
capacitor CM; M29 then pulls Y to ground, M30 turns off, the PMOS mirror
stops and VB decays through R4. Once XN has been charged, nothing discharges
it, so the start-up cannot fire again while VIN stays up.

On the dip, XN followed VIN down only to about 0.2 V above it, and the
capacitor CS held it there while VIN returned, so MS saw too little
source-gate voltage to conduct. The PB units that charge XN still carried a
little current and finished the release.

Fix
---

The start-up now fires on the cell's current, not on the input's edge. MR1, a
half PB unit, pulls node S up against MD, a short VB-gated NMOS
(W = 10 um, L = 1 um). While the cell runs, MD sinks far more than MR1 can
deliver and S stays at a few millivolts. Below roughly half the cell's
current VB has fallen enough that MR1 wins, S rises, and MXD pulls XN to
ground, so MS pushes Y up until the cell is back. The edge kick through CS
is kept for power-up from zero, where MR1 has no current either. Once the
cell is up, MR1's 15 nA is the start-up's only static current.

Run
---

``signoff sim signoff/mirdo.toml bias_restart`` on the schematic, every
corner at -40 C, -20 C and 85 C: every event settles within 92.2 us (ss,
85 C, at the input step). With the bias generator before the fix, the same
bench at sf and ss, -40 C, left VOUT at 0.656 V and 0.879 V after the dip.
``signoff sim signoff/mirdo.toml bias_restart --corner fs --at temp=-20 --at
vdd=3.7 --at iload=1e-4`` settles within 33.2 us. The latch-off after the
step was seen with the trim bench's trimmed codes and loads; with the nominal
codes of this bench the generator before the fix also recovered from that
step (40.3 us), so this run shows the new start-up at the point, not the old
failure.
