.. ==============================================================
.. lvt_pmos_leakage.rst   Low-Vt PMOS conduct at ff_hot with VSG = 0
.. ==============================================================

Low-Vt PMOS leakage at ff_hot
=============================

Failure
-------

The gm/ID tables show pfet_01v8_lvt at L = 0.35 um with a threshold of
23 mV at ff_hot and 0.36 uA/um with VSG = 0. With the read pass devices
and P1, P2 all low-Vt, the path from the precharged bit lines through the
conveyor and the data-line preset to VSS would have drawn several
microamps in sleep.

Cause
-----

Only plain-Vt devices were assumed to be off in sleep; the low-Vt PMOS of
the kit are close to depletion at the fast, hot corner.

Fix
---

The conveyor's preset is enabled only while awake (NOR of CL and SLEEP),
and DL and DLB are pulled to VDD in sleep. Every sleep path from the bit
lines then ends in the plain-Vt CL feet of N1 and N2. Sleep bench at
ff_hot, 2026-12-25: below 1 nA.
