Model block points at the corner's temperature
==============================================

Seen
----

At ss the model testbench printed ``model.error_mv`` = 149.6 mV, with the
model 134 mV to 150 mV low at every 100 uA point and 14 mV low at the 27 C
points with no load, while its no-load temperature sweeps agreed within
1.1 mV. The amplifier's
gain read 22.3 dB against 46.9 dB at tt, and the pass device needed 1.156 V
of source-gate voltage for the load in its block run against 1.042 V in the
regulator. At ff the run stopped with a negative gain.

Cause
-----

Signoff's header sets ``.temp`` to the corner's own temperature (-40 C at ss,
sf and fs, 85 C at ff, 27 C only at tt). The block and model decks set
``option temp=27`` once and then used ``alterparam`` and ``reset`` between
points, and ``reset`` reloads the circuit with the header's temperature. Every
point after the first reset was therefore taken at -40 C or 85 C.

Fix
---

Each deck sets ``option temp=27`` after every ``reset``. The testbench also
compares the 27 C points with its temperature sweeps (VBE within 1 mV at the
bench's F code, dVGS within 0.2 mV) and fails where they disagree. At ss the
error fell to 2.33 mV.

Run
---

``signoff sim signoff/mirdo.toml model --corner ss`` and ``--corner ff``,
extracted core and trim array, rest schematic, before and after the change.
