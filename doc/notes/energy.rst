.. ==============================================================
.. energy.rst   Energy per read over its row
.. ==============================================================

Energy per read
===============

Failure
-------

The first energy run at tt gave 2.45 pJ against the 2.0 pJ row.
Supplies measured block by block over six reads put about 1.5 pJ a read
in the column select (loads, replica and the CLB swing of the pass
devices) and 0.55 pJ in the current latch.

Cause
-----

A replica at the full cell current, run for the whole 10 ns, cost as
much as both loads; the 32 um pass devices added 0.7 pJ of gate swing.

Fix
---

The cell was sized down to about 20 uA at tt (access L = 2.4 um), the
replica to about 0.6 of the cell (access L = 4.0 um), the preset
generator to an eighth of the load current and the pass devices to
24 um. The row is still over its limit and stands in signoff/pending
with its measured value.
