.. ==============================================================
.. write_recovery.rst   Bit lines after a write and on waking
.. ==============================================================

Bit-line recovery after a write
===============================

Failure
-------

The first read after the writes of the read bench reached 187 mV
between BL and BLB at ss_cold (extracted core). During a write the
written line is pulled to VSS and the other floats with the write line,
so both sit between 0 and 0.6 V when WE falls, and the clamp's single
load unit (about 8 uA) needs tens of nanoseconds to lift them to its
level.

Fix
---

The clamp holds two recovery stacks, one a line. A latch is set by WE
or by SLEEP and cleared by the next CL edge, so the stacks run in the
cycle after a write and on waking, and never during a read. Each stack
is a PMOS on VB at six times a load unit's W/L into a copy of the clamp's
read side at six times its width, and reaches its line through a
transmission gate. The clamp's own switches and equaliser are unchanged,
and no equaliser acts while CL is high.

Attempts
--------

The runs below are ``signoff sim`` of the read, wake and delay benches
on 2026-12-25. The reads and delays of the first two rows are schematic
runs with the 24 um pass devices, and the first row's VB figure is from
the final run before this change; every other figure is from the
extracted core with the transmission gates.

.. list-table::
   :header-rows: 1

   * - recovery stack
     - first read after the writes, ss_cold
     - VB settling on waking, ss_cold
     - delay, ss_cold
   * - none
     - 189 mV
     - 6.9 mV
     - 1.330 ns
   * - six load units a line
     - 104 mV
     - 25.3 mV
     - 1.377 ns
   * - one unit at W/L x 6 (L = 0.25 um) a line
     - 87.5 mV
     - 3.9 mV
     - 1.485 ns (10 uA applied, latch before resizing)
   * - one unit at W/L x 6 (L = 0.5 um) a line
     - 100 mV
     - 24.4 mV
     - 1.510 ns
   * - one unit at W/L x 3, copy at three times
     - 105 mV
     - 1.3 mV
     - 1.494 ns

Six separate load units tripled the gate load on VB, which then settled
too slowly on waking. The short unit was kept. It drives its stack about
0.1 V above the clamp level at ss_cold, which the clamp's copy and the
conveyor take back within the first read; the first read after the
inverse writes is then no worse than a read that follows a read (85 to
92 mV). The first read of the run, which follows waking and the first
writes, still reached 117 mV at ss_cold. With the P wells on VDD (note
on the conveyor's read side) the final run of ``.ci/run`` (commit
4fed8d3) gives 87 mV there, and 78 to 98 mV for the first reads after
the inverse writes at the five corners. The bit-line row stays open for
the reason given in the note on the conveyor's read side.
