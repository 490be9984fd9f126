Model slope from the pass gate's level
======================================

Seen
----

In the first model testbench the error amplifier's block run held the pass
gate at a fixed 0.757 V below the input, the no-load level of the regulator at
27 C. The model then agreed with the transistors to 0.14 mV at 27 C but drifted
from them over temperature, most with no load: +3.16 mV at 3.7 V and -40 C and
-4.65 mV at 3.7 V and 85 C, with 100 uA about two thirds of that. The
amplifier's gain into the gate was 220 (46.9 dB).

Cause
-----

With no load the pass device carries only the pnp feed and the divider, about
1.7 uA, in weak inversion, so its source-gate voltage falls with temperature.
The loop moves the pair's input by that change divided by the gain, and F
multiplies it at the output. The block run never saw the move, because its gate
did not follow the pass device.

Fix
---

The amplifier's block run holds the gate where ``mirdo_pass`` alone puts it:
the pass device, with its drain at 1.6 V, has its gate moved until it carries
the current of the sense point from the pnp and divider run at that
temperature. The same construct at the regulator's load current gives the
gate's move with load, so the amplifier's gain is taken over the swing that the
load really causes. The largest error at tt fell to 2.25 mV (1.9 V, 100 uA,
-40 C).

Run
---

``benches/model.tcl`` run by hand with the header and cells of ``signoff sim
signoff/mirdo.toml model --corner tt``, extracted core and trim array, rest
schematic, before and after the change.
