Guard ring sides shared exactly in mirdo_ea_core
================================================

Seen
----

The first drawing of ``mirdo_ea_core`` placed neighbouring devices so that
their guard rings coincide, as the kit's generator draws them. LVS matched, but
both DRC decks failed: 30 ``hvntm.2`` errors in KLayout (59 in Magic) at every
side shared by two NMOS, 219 ``licon.2`` errors on the ring sides shared by
two different devices (the tail row against the pair array, MVC against
MP3, MNA against MNAT) in both, and 6 ``m1.1`` errors in KLayout (3 in Magic)
at the tops of the PMOS sources.

Cause
-----

The generator puts the ring 0.525 um outside the diffusion of a 5 V NMOS and
the n-tip implant 0.185 um outside it, so two units on one shared ring side
have their implants 0.68 um apart, under the 0.7 um of ``hvntm.2``. Two
identical devices put their ring contacts in the same places, but two devices
of different length do not, and their contacts on a shared side overlap or
come closer than 0.17 um. The metal1 that carried each PMOS source up to the
``VIN`` rail met the source strip at one corner, which left a neck 0.12 um
wide.

Fix
---

Every NMOS is drawn with ``set_x_to_guard 0.56``, which moves its ring 0.035 um
further out, so shared implants are 0.72 um apart. Where two different devices
share a ring side, one of them is drawn without contacts on it (``gtc 0`` on
the tail units, ``glc 0`` on MVC and MNA). The source strips of MP1, MP2 and
MP3 are widened over their last 0.5 um before the metal1 turns up to the rail.

Run
---

``signoff run signoff/mirdo_ea_core.toml --only drc,lvs`` on the first
drawing.
