Start-up pull-down driven by the bias overshoot
===============================================

Seen
----

At tt, -40 C and no load VOUT peaked at 1.95 V about 1 us after the input
ramp ended.

Cause
-----

The bias generator's start-up fires again while VIN ramps, and VB ran up to
1.15 V for a few microseconds. The start-up pull-down is a stack of VB units,
so it sank far more than its 100 nA while EN was still high, and yanked the
gate down just as the pair came into its range.

Fix
---

The pull-down is two VB units (50 nA, a sixth of Ip, still three times the
plan's 5%). It is switched off as soon as either side of the pair conducts,
so it leaves no offset in regulation. The peak at that point is now 1.594 V.

Run
---

``signoff sim signoff/mirdo.toml startup --corner tt``.
