.. ==============================================================
.. offset_degeneration.rst   Offset sigma above 1.5 uA at three corners
.. ==============================================================

Offset sigma above 1.5 uA at three corners
==========================================

Failure
-------

With N1, N2, P1, P2 and the mirror copies degenerated, the offset bench
gives a sigma of 1.68 uA at tt, 1.95 uA at ff_hot and 1.63 uA at
fs_cold (30 samples, schematic, 2026-12-25), against 1.5 uA. ss_cold
(1.21 uA) and sf_cold (1.36 uA) meet it, and the mean is within 1 uA at
every corner.

Cause
-----

The corners that miss are those where the load current is furthest
above the cell current: 2.03 times at tt, 2.71 at ff_hot and 1.77 at
fs_cold, against 1.55 at ss_cold and 1.37 at sf_cold. Every share
follows that current. The sensitivity run puts the loads' own share at
0.80 uA at ss_cold and 0.94 uA at sf_cold against 0.6 uA, the largest
of all and the one pair that no change after the bit line reaches.

Attempts
--------

Each attempt below was measured on the schematics on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - change
     - bench, corner
     - figure
   * - first circuit
     - offset, ss_cold / ff_hot
     - sigma 2.49 / 3.35 uA
   * - 2.04 kohm under N1, N2, P1, P2, 1.02 kohm under the copies
     - offset, ss_cold / ff_hot / sf_cold
     - sigma 1.39 / 2.28 / 1.54 uA
   * - the same
     - delay, ss_cold
     - 1.457 ns
   * - the same
     - conveyor, ff_hot
     - P1 margin -0.9 mV
   * - P1 and P2 from 64 to 32 um
     - conveyor, ff_hot
     - P1 margin 15.8 mV
   * - separation devices from 8 to 20 um
     - delay, ss_cold
     - 1.806 ns, taken back
   * - SENI driver from 4 to 8 um
     - sensitivity, sf_cold
     - separation share 0.62 to 0.34 uA
   * - the same
     - energy, tt
     - 2.425 pJ against 2.424, so 7 um was kept
   * - SENI driver at 7 um, final
     - offset, five corners
     - sigma 1.21 to 1.95 uA
   * - replica diode widened in a copy of the column select, load at
       1.36 and 1.35 times the cell
     - offset, tt / ff_hot
     - sigma 1.31 / 1.23 uA

Fix
---

The replica that holds the load current near 1.35 times the cell at
every corner is expected to bring tt, ff_hot and fs_cold within 1.5 uA,
as the trial in a copy of the column select did at tt and ff_hot. The
loads' share needs a change in the column select itself (lower gm/ID or
more area for the loads, or degeneration of the loads), since it cannot
be taken out downstream. More degeneration of N1 and the copies is
limited by P1's margin to saturation at ff_hot, where the read side's
current difference crosses the resistors, and does not reach the loads.
