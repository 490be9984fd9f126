Pull-up ratio moved by MP1 in W 10 um units
============================================

Seen
----

With MP1 of ``mirdo_ea_core`` drawn in the schematic as two separate units of
W 10 um, L 4 um in place of one of W 20 um, the function testbench at tt
(3.3 V, 27 C, schematic) gave VOUT 1.61572 V at 0 A and 1.61029 V at
100 uA. With MP1 whole and MP2, MP3, MP2C and MP3C in W 10 um units, it gave
1.60666 V and 1.60121 V, as the schematic with single load devices did. The
dVGS printed by the testbench rose from 169.79 mV to 171.46 mV.

Cause
-----

The kit's model of pfet_g5v0d10v5 is binned in width. At L 4 um a W 20 um
device uses the bin from 20 um to 100 um and a W 10 um unit the bin from
10 um to 15 um, and the two bins give different currents per width at the
same gate voltage. MP1 is the diode of the pull-up mirror, whose outputs
MU1 to MU3 in ``mirdo_driver`` are W 20 um devices, so splitting MP1 alone
changes that mirror's ratio by about 1%. At about 8 mV of VOUT per 1% of
ratio error ("Reference amplifier, driver and output (mirdo_core)", section
Loop) that is the 9 mV seen. MP2 and MP3 are split alike, so their ratio
does not move.

Fix
---

MP1 stays one device of W 20 um. In the layout it stands at the right end
of the load row, beside MP2B, and is not interleaved. Splitting MP1 would
need MU1 to MU3 split into W 10 um units as well, and the three W 20 um
PMOS units that stand in for the pull-up in the ea_balance testbench.

Run
---

``signoff sim signoff/mirdo.toml function --corner tt --schematic`` with the
schematic in which MP1 was two units, and the same run with MP1 whole.
