.. ==============================================================
.. replica_wake.rst   Replica bias and data lines too slow to wake
.. ==============================================================

Replica bias and data lines on waking
=====================================

Failure
-------

With VB pulled to VDDA in sleep, the replica current alone had to pull
the load gates (about 0.2 pF) down by 1.2 V, which takes about 9 ns. The
data lines (0.4 pF or more each, with N1 and the mirror copies) started
from VSS and charged from the loads only once CL rose. Neither fits in
the cycle or two between SLEEP falling and SEN.

Cause
-----

Each node was parked at the rail furthest from where its own small bias
current can move it quickly.

Fix
---

VB is pulled to VSS in sleep behind a bias header, so on waking the diode
charges it with its full VSG and only the last tens of millivolts settle
at the replica current. DL and DLB are pulled to VDD in sleep, where the
preset diode discharges them quickly, and are held at the preset level
while awake and CL is low. Wake bench at tt, 2026-12-25: a wait of 0
reads correctly.
