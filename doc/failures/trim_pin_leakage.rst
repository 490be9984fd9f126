Trim pin leakage while low
==========================

Seen
----

The first ``mirdo_trim_in`` drew 0.64 nA from ``VIN`` with its pin at 0 V at
sf, 85 C, 3.7 V, and 1.04 nA with the pin at 0.4 V. A low pin should cost
nothing measurable, and eight pins would have added about 5 nA.

Cause
-----

The two inverters used W = 1 um, L = 0.5 um devices. With the pin low, M3
(PMOS, gate at ``VIN``) and M6 (NMOS, gate at 0 V) are off with the full input
across them, and at 85 C their short-channel subthreshold leakage dominates.

Fix
---

The inverter devices were lengthened to 2 um. The same point now draws 18 pA
(L = 1 um gave 39 pA), and the outputs still reach their rails. The residual
0.42 nA at a 0.4 V pin is M1's own subthreshold current at the highest legal
low level.

Run
---

Scratch testbench of one cell with ``PB`` from a PMOS diode on an ideal 20 nA,
schematic netlist, sf models at 85 C and 3.7 V, 50 us transient with the pin
at 0 V and the input current averaged over the last 10 us, ngspice 45 in batch
mode.
