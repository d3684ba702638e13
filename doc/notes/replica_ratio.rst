.. ==============================================================
.. replica_ratio.rst   Load current too close to the cell current
.. ==============================================================

Load current close to the cell current
======================================

Failure
-------

With two diode units against three load units, the loads gave 1.25
times the cell current at tt instead of 1.5, and only 0.99 times at
sf_cold once the load switches added their drop. At sf_cold the read
side of the conveyor then carried almost no current and BL - BLB reached
260 mV.

Cause
-----

The replica's access device sees VB at its drain, about 0.3 V at
sf_cold and 0.6 V at tt, while the cell sees the bit line at 0.9 to
1.1 V. The long access device is in triode at both, so the replica draws
less than the cell, and less still where the slow PMOS diode pulls VB
low.

Fix
---

One diode unit against three load units, with the replica's access
device at 4.0 um against the cell's 2.4 um, and load switches at
L = 0.15 um. Cell bench of the reference run, 2026-12-25: the loads give
1.37 to 2.71 times the cell over the corners, above the project's 1.2.
The spread itself stays open (``doc/budgets.rst``, section 3).
