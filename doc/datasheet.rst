.. ==============================================================
.. datasheet.rst   Datasheet of the column read path
.. ==============================================================

=====================================
episense_readpath column read path
=====================================

1 Description
=============

The read path senses one column of sixteen 6T cells in current mode. A
selected cell sinks about 20 uA from one bit line (cell bench at tt,
signed-off run of 2026-12-25). Replica-biased PMOS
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
recovery; it does not wake the path.

While the path is awake and CL and WE are low, a clamp holds BL and BLB
at a reference level taken from a replica of the conveyor's stack, and
the data lines sit at a preset level from a replica diode. In sleep the
bit lines and RBL and RBLB rest at VDDA and the data lines at VDD.

The bit-line loads are biased from a replica of the cell's read stack
whose access drain is held at the bit-line level, so the load current
stays between 1.2 and 1.5 times the cell current at every corner. On
waking, four matched replica units run beside the main one from SLEEP
falling to the first CL edge, so that VB settles within one cycle.

The conveyor's sinks N1 and N2, its pair P1 and P2 and the latch's
mirror copies carry matched kit poly resistors in their sources, which
cut their share of the offset. P1 and P2 carry the same resistance as N1
and N2, so the input resistance stays positive at balance.

4 Characteristics
=================

Every row of both sign-off configurations is given below at every corner
where its bench runs, with its limit, its status and whether it was
simulated on the schematics or on the extracted core (capacitance only).
A limit is the specification's unless the row is one of the project's
own; the project's rows and their reasons are in ``signoff/readpath.toml``
and ``signoff/core.toml``. Rows that are open stand in ``signoff/pending``
with their reasons. The figures come from the run named in the table's
first line, and the tables are written by ``scripts/results.py`` from
that run.

.. include:: results.rst

The input-referred noise current at the read point is an estimate from
``.noise`` at ss_cold, integrated over the sensing bandwidth (``make
noise``), and is given in ``doc/budgets.rst``. ngspice has no periodic
noise analysis, so it is labelled there as an estimate.

5 Plots
=======

``doc/plots/read_tt.png`` shows four reads of the read bench at tt and
``doc/plots/delay_ss_cold.png`` the delay bench's weak read at ss_cold,
both made by ``scripts/plots.py`` from the waveforms of the final
sign-off run, on the extracted core. ``doc/plots/core.png`` shows the drawn core, made from the GDS
by ``scripts/layout_png.py``. The gm/ID tables and their plots are in
``doc/gmid/``.

6 Area
======

The core is drawn by ``layout/core.py``. Its cells are given below, as
the analog run measured them.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - height
     - area
   * - conveyor
     - 26.21 um
     - 41.08 um
     - 1076.6 um2
   * - current_latch
     - 26.54 um
     - 25.82 um
     - 685.1 um2
   * - header
     - 11.36 um
     - 11.29 um
     - 128.3 um2
   * - output_latch
     - 14.06 um
     - 12.29 um
     - 172.9 um2
   * - core, cells stacked
     - 26.54 um
     -
     - 2062.9 um2

The cells are stacked in one column, so the core is 26.5 um wide against
the plan's 40 um. Its area is over the plan's budget of 1,500 um2,
because the conveyor's four matched 14.5 um poly resistors and their
dummies take about 400 um2. The figures are from ``signoff run
signoff/core.toml`` of 2026-12-25.

7 Corner crossings
==================

Each block's shortest bench was also run outside the five sign-off
corners, at the crossings of process, supply, temperature and passives.
The figures and misses are in ``doc/crossings.rst``, written by ``make
crossings``.

8 Open items
============

Every row that is not met and every part not built yet is listed, with
its measured value and reason, in ``signoff/pending``. The budgets are
closed again in ``doc/budgets.rst``, the review findings are in
``doc/design_review.rst``, and each design failure has a note in
``doc/notes/``.
