.. ==============================================================
.. plain_pmos_short_channel.rst   Minimum-length PMOS leak in sleep
.. ==============================================================

Minimum-length plain PMOS in sleep
==================================

Failure
-------

The first sleep run at ff_hot read 546 nA against the 50 nA row. A run
with one supply a block placed 148 nA in the conveyor's logic, 147 nA in
the SEN buffer, 95 nA in the output latch and 52 nA in the header's gate
buffer.

Cause
-----

pfet_01v8 at L = 0.15 um leaks about 48 nA/um at ff_hot with VSG = 0,
four decades more than at L = 0.25 um (1.3 pA/um). Every inverter whose
input is high in sleep leaked through its PMOS.

Fix
---

Every plain PMOS that can be off in sleep is drawn at L = 0.25 um, and
the loads and replica at L = 0.5 um. Sleep bench at ff_hot, 2026-12-25:
below 1 nA, of which the header leaks a few tens of pA.
