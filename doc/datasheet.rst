.. ==============================================================
.. datasheet.rst   Datasheet of the column read path
.. ==============================================================

=====================================
episense_readpath column read path
=====================================

1 Description
=============

The read path senses one column of sixteen 6T cells in current mode. A
selected cell sinks about 20 uA from one bit line. Replica-biased PMOS
loads feed both bit lines while CL is high, and a cross-coupled PMOS
conveyor holds them at one voltage, so the bit lines barely swing. The
conveyor's diode-connected sinks turn the branch currents into the data
lines DL and DLB, and the current-controlled latch copies those currents
through its own mirror devices and regenerates when SEN rises. The output
latch on the true rail takes only the resolved side and drives DOUT.

The sense core (conveyor and current latch) uses nfet_01v8_lvt and
pfet_01v8_lvt at L = 0.35 um. The current latch sits on a virtual rail
behind a pfet_01v8 header, which SLEEP opens. Every other block uses
plain-Vt devices, and every plain PMOS that can be off in sleep is drawn
at L = 0.25 um or longer.

2 Pins
======

The top subcircuit ``readpath`` has the pins below, in subcircuit order.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - WL0 to WL15
     - in
     - word lines, one-hot while reading or writing
   * - CL
     - in
     - column read: loads, pass devices and conveyor feet on
   * - WE
     - in
     - write enable
   * - DIN
     - in
     - write data; 1 stores Q high
   * - SEN
     - in
     - sense enable of the current latch and output latch
   * - SLEEP
     - in
     - high in sleep: header open, replica off, data lines at VDD
   * - DOUT
     - out
     - read data, held through sleep
   * - VDDA
     - supply
     - cells, loads, replica and column select
   * - VDD
     - supply
     - header, conveyor logic, latch buffers, output latch, write driver
   * - VSS
     - ground
     - read path
   * - VSSA
     - ground
     - the column's own ground, so the array's current can be told apart

3 Operation
===========

The sequencer (``rtl/sequencer.sv``) runs on a 400 MHz clock. A read from
sleep lowers SLEEP on the edge that accepts it, raises WL and CL
wake_wait + 1 edges later, raises SEN one edge after WL, and lowers WL,
CL and SEN one edge after SEN. A read while awake takes four cycles
(10 ns). A write raises WL and WE for one cycle and leaves one cycle of
recovery; it does not wake the path. While CL is low the bit lines are
held at VDDA, and while the path is awake and CL is low the data lines
are held at a preset level set by a replica diode.

4 Characteristics
=================

The figures below are from the transistor schematics with junction areas
and estimated wire loads, simulated by ``signoff run
signoff/readpath.toml`` on 2026-12-25 (the reference run). No figure is
from an extracted layout; the core is not drawn yet. Each limit is the
specification's unless the row is marked as the project's own.

The table below gives each row at the corners where its bench runs. The
sense margin that follows from it is 0.88: 17.65 uA at ss_cold over six
times the 3.35 uA of ff_hot, against 1.0.

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
     - limit
   * - reads correct of 32 (function)
     - whole circuit, sequencer, wait 1
     - 32
     - 32
     - 32
     - 32
     - 32
     - 32
   * - SEN to DOUT (delay), ns
     - read of 1 after a read of 0, 10 uA against it
     -
     - 1.371
     -
     -
     -
     - 1.5
   * - SEN to DOUT change, doubled bit-line C, %
     - delay_cbl bench
     - 0.33
     - 0.47
     - 0.07
     - 0.10
     - 0.20
     - 15 (stretch)
   * - SLEEP falling to DOUT (wake), ns
     - smallest passing wait (0 at every corner)
     - 5.73
     - 6.06
     - 5.58
     - 5.92
     - 5.87
     - 10
   * - VVDD at the SLEEP edge, mV
     - wake bench, project row
     - -0.07
     - -0.05
     - -0.04
     - -0.04
     - -0.07
     - +-100
   * - BL to BLB while sensing, mV
     - largest of 32 reads
     - 48.2
     - 53.6
     - 58.2
     - 62.1
     - 38.4
     - 50
   * - sleep current, nA
     - array excluded
     -
     -
     - 0.76
     -
     -
     - 50
   * - energy a read, pJ
     - eight reads at 100 MHz, VDD and VDDA
     - 2.42
     -
     -
     -
     -
     - 2.0
   * - cell read current, uA
     - bit lines at their read level
     - 20.4
     - 17.6
     - 20.5
     - 23.1
     - 18.8
     -
   * - leakage of 15 cells, nA
     - opposite data
     - 0.015
     - 0.018
     - 0.049
     - 0.017
     - 0.015
     -
   * - load over cell current
     - project row
     - 2.03
     - 1.55
     - 2.71
     - 1.37
     - 1.77
     - 1.2 min
   * - offset sigma, uA
     - 30 samples, injected at BL
     - 3.12
     - 2.49
     - 3.35
     - 2.85
     - 3.05
     - 1.667 (project)
   * - conveyor input resistance, ohm
     - read operating point
     - 1793
     - 2562
     - 1615
     - 2568
     - 2253
     - above 0
   * - P1 margin to saturation, mV
     - read operating point
     - 252
     - 474
     - 45
     - 517
     - 232
     - above 0 (project)
   * - N1 margin to saturation, mV
     - read operating point
     - 472
     - 542
     - 413
     - 483
     - 560
     - above 0 (project)
   * - load margin to saturation, mV
     - read operating point
     - 527
     - 260
     - 793
     - 232
     - 382
     - above 0 (project)

5 Plots
=======

``doc/plots/read_tt.png`` shows four reads of the read bench at tt, with
the bit lines held within tens of millivolts while SEN regenerates.
``doc/plots/delay_ss_cold.png`` shows the delay bench's weak read of 1
after a read of 0 at ss_cold. Both are made by ``scripts/plots.py`` from
the reference run. The gm/ID tables and their plots are in
``doc/gmid/``.

6 Area
======

The core is not drawn yet, so no area is given. Its devices alone cover
about 210 um2 of gate and 340 um2 of diffusion, summed from the
schematics, against the plan's 400 um2 for the drawn core.

7 Open items
============

Every row that is not met and every part not built yet is listed, with
its measured value and reason, in ``signoff/pending``. The budgets are
closed again in ``doc/budgets.rst``, the review findings are in
``doc/design_review.rst``, and each design failure met so far has a note
in ``doc/notes/``.
