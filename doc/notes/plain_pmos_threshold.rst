.. ==============================================================
.. plain_pmos_threshold.rst   Weak loads and pass devices, plain PMOS
.. ==============================================================

Plain PMOS threshold near 1 V
=============================

Failure
-------

The first loads (pfet_01v8, 2/1 um) needed a VSG of 1.36 V for 10 uA at
tt, and the first read pass devices (pfet_01v8, 4/0.15 um, gate at VSS)
dropped 95 mV at 45 uA with the bit lines near 1.1 V. At ss_cold the pass
devices would barely have conducted. The read still resolved at tt, but
BL - BLB reached 190 mV against the 50 mV row.

Cause
-----

The gm/ID tables give pfet_01v8 a constant-current threshold of about
0.95 V at tt and 1.1 V at ss_cold and sf_cold, where the plan had assumed
about 0.6 V.

Fix
---

Load and replica units are 8/0.5 um, so the diode sits near 1.05 V of
VSG. The read pass devices are pfet_01v8_lvt, 24/0.35 um. The conveyor's
P1 and P2 were widened to 64 um so that the conveyor itself holds RBL -
RBLB to about 20 mV. Run: read bench at tt, 2026-12-25.
