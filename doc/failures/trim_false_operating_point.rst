False operating point of the divider
====================================

Seen
----

The divider alone (``mirdo_trim`` between an ideal 1.6 V at ``TOP`` and an
ideal 0.80 V at ``BOT``, gates at 0 V or the input) was stepped through its 32
codes at tt and ff, -40 C. At every odd code ngspice reported a converged
operating point with ``TAPU`` near -2.9 V, ``TAPL`` near -2.2 V and unit
nodes down to -523 V, about 74 V across each unit of the 16-step segment. It
printed only "singular matrix" warnings and no error. The steps computed from
these points ran from -128% to +129%. The same codes at 27 C and 85 C, and at
the other corners, were sane.

Cause
-----

The res_xhigh_po body is a behavioural resistor whose value depends on its own
voltage and on its substrate voltage. Newton's first iterations from all nodes
at 0 V can leave the fitted range and settle on a solution that satisfies the
model but not the circuit. The divider itself is correct.

Fix
---

Either of two changes gave sane points at every code, corner and temperature
tried: ``.option noopiter``, which goes straight to gmin stepping, or
``.nodeset`` of the two taps near their regulated levels. The ``codes``
testbench uses both, and checks every operating point (tap span positive and
under 0.5 V, output between 0.5 V and 4 V, emitter between 0.2 V and 1.2 V)
before it prints any figure. Any other testbench that reads the divider needs
the same care.

Run
---

Scratch testbench of the divider alone, schematic netlist, tt and ff models
with ``.temp -40``, ngspice 45 in batch mode with signoff's start-up lines,
codes by ``alterparam`` and ``reset`` in one run.
