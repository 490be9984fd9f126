PSR at 10 kHz and 100 uA, stretch (24 dB)
=========================================

Row ``psr_stretch``: printed, gating nothing. Not met.

Best figure
-----------

From the CI run on commit 7cf1014 (extracted core and trim array, rest
schematic): 7.0 dB at fs, 85 C, 1.9 V, the worst point, and 15.2 dB at the
best (psr bench, 10 mV tone on the input, PSR by correlation with the tone).

Analysis so far
---------------

An estimate, not a run: with one dominant pole the loop gain at 10 kHz is
about the unity-gain frequency over 10 kHz. The loop bench gave 29 kHz to
68 kHz, so 3 to 7 times (9 dB to 17 dB), close to the figures measured.
With no output capacitor beyond the load's, the rejection at 10 kHz follows
the loop gain there.

Attempts
--------

None made yet. Each attempt will be recorded here with its run and figure.
