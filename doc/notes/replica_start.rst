.. ==============================================================
.. replica_start.rst   Replica bias too slow on waking
.. ==============================================================

Replica bias on waking
======================

Failure
-------

The replica start bench (schematic, 2026-12-25) gives VB 205 mV below
its settled value 2.5 ns after SLEEP falls at ss_cold and 168 mV at
sf_cold, against 4 mV. The first read after a wake at a wait of 0 then
runs with loads well above 1.5 times the cell current. The wake bench at
ss_cold still reads at a wait of 0, in 5.95 ns.

Cause
-----

The replica current of about 2.5 uA has to charge the gate of the sense
mirror (lvt PMOS, 8/2 and 6.6/2 um, about 0.25 pF) and the NMOS mirror
node. Small sense devices settle quickly but lose the drain-voltage match
that holds the ratio, so speed and ratio pull against each other.

Attempts
--------

The attempts below were run with the scratch start-up deck on which the
replica start bench is based, at 2026-12-25, schematic.

.. list-table::
   :header-rows: 1

   * - sense mirror and sleep state
     - VB error, ss_cold
     - VB error, sf_cold
     - load over cell
   * - first circuit (VB diode on the replica stack)
     - -50 mV
     -
     - 1.37 to 2.71
   * - 8/2 um, S floating in sleep
     - -81 mV
     - -235 mV
     - 1.26 to 1.52
   * - 8/2 um, S pulled to VSS in sleep (kept)
     - -205 mV
     - -168 mV
     - 1.24 to 1.49
   * - 2/2 um, S pulled to VSS in sleep
     - -2 mV
     - -32 mV
     - 1.17 to 1.50

Fix
---

Not fixed. The next step is a short enable of a second, matched diode and
mirror pair from SLEEP falling to the first CL edge, so that the nodes
settle at several times the current and the pair hands over at the same
current density.
