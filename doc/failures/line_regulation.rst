Line regulation of the first amplifier
======================================

Seen
----

VOUT moved by 50 mV between VIN = 1.9 V and 3.7 V at tt, and by 98 mV with
2 um PMOS loads. At ff it stayed at 53 mV to 72 mV after the mirrors were
fixed, while every other corner was within 7 mV.

Cause
-----

The amplifier turns any current ratio error into an output error of about
0.77 V per unit of error, because the pair runs in moderate inversion with a
large I/gm and F is 5.4. Two VIN-dependent errors were found.

* The M2-side mirror into node A and the driver's pull-down saw drain
  voltages that follow VIN while their diodes did not.
* At ff the kit's 5 V PMOS bin for 2 um to 4 um lengths gives a body
  current from impact ionisation of several percent at a few volts across the
  device. The cascode into node A then added 12 nA at 3.7 V (15% of the
  branch). The 1 um, 4 um and longer bins show none.

Fix
---

The M2-side mirror is cascoded (MP2C, MP3C), with the cascode gates set by a
narrow PMOS diode on a VB unit. Node A's diode and the three pull-down units
are self-cascoded (a wide 2 um top on a long 20 um bottom). PMOS devices that
carry current across a large, changing voltage are 4 um long. The line shift
is now within 2.7 mV at every corner, -40 C and 85 C, 0 and 100 uA.

Run
---

Scratch DC sweeps of VIN with the core and an ideal bias, device-level sweeps
of drain and body currents at ff, 85 C.
