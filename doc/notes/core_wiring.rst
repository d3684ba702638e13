.. ==============================================================
.. core_wiring.rst   Drawn core slower than its schematic
.. ==============================================================

Drawn core wiring
=================

Failure
-------

With the four core cells drawn and extracted (capacitance only), the
delay bench of the read path gave 1.930 ns from SEN to DOUT at ss_cold,
against 1.371 ns on the schematics and the 1.5 ns limit. The core's own
rows, on the same netlists, give the stage times in the table below.

.. list-table::
   :header-rows: 1

   * - stage at ss_cold
     - budget
     - schematic
     - extracted
   * - SEN to OUT, cell current less 10.1 uA (latch_resolve)
     - 0.75 ns
     - 0.845 ns
     - 1.164 ns
   * - OUT to DOUT, slower write (output_latch_write)
     - 0.35 ns
     - 0.357 ns
     - 0.510 ns

Both stages miss their budgets on the schematics already, and the
wiring adds about 40% to each.

Cause
-----

Every net is routed on a met1 track of its own in each channel that it
reaches, and the channels are joined by met2 columns, so a net that
reaches both rows of a cell carries three or four tracks. The largest
wiring loads of the extraction are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - nets and wiring capacitance
   * - conveyor
     - DL 24.7 fF, DLB 24.1 fF, RBL 15.1 fF, FA and FB 10 fF
   * - current latch
     - A 13.7 fF, AB 12.9 fF, XA 13.2 fF, XB 11.2 fF, SENI 9.8 fF
   * - output latch
     - D 8.2 fF, DB 6.1 fF, DX 5.0 fF, SENB 4.8 fF

The data lines reach the sinks, P1 and P2, the preset and the sleep
pull-ups, so each has four tracks across the 14 um of the sinks and of
P1 and P2, and a column between them. The latch nodes A and AB
join tracks below the cross-coupled NMOS and above the cross-coupled
PMOS, with a track each for the drains in the channel between them.

Fix
---

Not made yet. The cross-coupled NMOS and PMOS of the latch are to face
each other across one shared gate channel, so that A and AB need one
track each and no column. The conveyor's data lines need one channel
between the sinks and P1 and P2, with the gates of both rows on it,
and the output latch's write stacks are to sit beside the holding
inverters. The stage budgets themselves
need the circuit to be faster at ss_cold, which the sizing of the
conveyor and latch must settle before the layout is drawn again.
