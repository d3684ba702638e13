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

Attempts after the first circuit
--------------------------------

The energy bench now also counts the charge that the drivers push into
the IP's own input pins (0.26 pJ a read at tt). The runs below are
schematic runs of the energy bench at tt on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - change
     - energy a read
   * - first circuit, pins counted
     - 2.69 pJ
   * - replica that follows the cell, loads at 1.4 times the cell
       instead of 2.03 at tt
     - 2.44 pJ
   * - degenerated conveyor and faster latch (no change in energy)
     - 2.43 pJ
   * - wake boost and half-cell replica, which runs for the whole read
     - 2.55 pJ
   * - clamp fed by its own load unit while CL is low
     - 2.69 pJ

The tracking replica took 0.25 pJ off the loads, but the replica's
current while awake, the clamp's bias and the wake boost's control gave
most of it back. The row stays open. The remaining levers are to switch
the clamp's load unit and the replica off between reads while VB is
held, and to narrow the read pass devices, whose gate swing costs about
0.2 pJ.
