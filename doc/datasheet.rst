.. ==============================================================
.. datasheet.rst   Datasheet of the column read path
.. ==============================================================

=====================================
episense_readpath column read path
=====================================

1 Description
=============

The read path senses one column of sixteen 6T cells in current mode. A
selected cell sinks about 20 uA from one bit line (model bench at tt,
21.1 uA, final CI run of 2026-12-25). Replica-biased PMOS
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
     - cells, loads, replica and column select, at the same voltage as
       VDD, on a pin of its own so that the array's current can be told
       apart. Writes fail with VDD at 1.62 V and VDDA at 1.98 V.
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
the data lines sit at a preset level from a replica diode. In the cycle
after a write, and on waking, two recovery stacks with six times the
clamp's current bring both bit lines back to that level; they are armed
by WE or SLEEP and cleared by the next CL edge. In sleep the bit lines
and RBL and RBLB rest at VDDA and the data lines at VDD.

The bit lines reach the conveyor through low-Vt transmission gates on CL
and CLB. Their PMOS conducts at the cold corners, where the bit lines sit
near 1.24 V, and their NMOS at ff_hot, where they sit near 0.82 V (cell
bench, sensing level, final CI run of 2026-12-25). Being narrow, they
put little channel charge on the lines at the CL edge.

The bit-line loads are biased from a replica of the cell's read stack
whose access drain is held at the bit-line level, so the load current
stays between 1.2 and 1.5 times the cell current at every corner. On
waking, four matched replica units run beside the main one from SLEEP
falling to the first CL edge, so that VB settles within one cycle.

The conveyor's sinks N1 and N2, its pair P1 and P2 and the latch's
mirror copies carry matched kit poly resistors in their sources, which
cut their share of the offset. P1 and P2 carry the same resistance as N1
and N2, so the input resistance stays positive at balance.

The output latch is written only through stacks enabled by SEN. The
same stacks write D, DB and DOUT, so DOUT follows the latch's output
with no driver stage, and an inverter from DB holds DOUT through sleep.

SLEEP must be high while the supplies ramp, as the sequencer's reset
holds it, because the replica bias starts when SLEEP falls. Its loop
also has a state with almost no current, which sleep ends by pulling VB
to VSS. A path powered up awake can settle in that state with its loads
almost off, and its reads of 0 can then fail until it has slept once.

4 Timing of a read from sleep
=============================

The diagram below is the wake bench's read from sleep at a wait of 0,
at tt on the extracted core, from the run named in section 5.
SLEEP falls on the clock edge that accepts the read, VVDD rises behind
the header, WL and CL rise one edge later, SEN one edge after them, and
DOUT follows SEN by the SEN-to-DOUT delay.

.. image:: plots/wake_tt.png

With a wait of w cycles, DOUT is due (w + 2) x 2.5 ns + t(SEN to DOUT)
after SLEEP falls. The wake row holds the smallest passing wait at
every corner, and the sequencer's own bench holds the wait as counted
(section 7).

5 Characteristics
=================

Every row of both sign-off configurations is given below at every corner
where its bench runs, with its limit, its figure, its margin and its
source: the model, the schematics or the extracted layout. A limit is
the specification's unless the row is one of the project's own. The
project's rows and their reasons are in ``signoff/readpath.toml`` and
``signoff/core.toml``, and rows that are open stand in
``signoff/pending`` with their reasons. The tables, the core's area and
the supply currents are written by ``scripts/results.py`` from the run
named in their first lines. The offset is the current injected on BL
alone, with no word selected, at which the read flips. Each trial
follows a read of 1, and no cell sinks current from either bit line at
the flip. The offset rows run 30 samples at every corner. The sign-off
command judges them at tt and prints the sigma of each other corner as a
row of its own (``offset_sigma_ss_cold`` and so on), which gates
nothing.

.. include:: results.rst

The input-referred noise current at the read point is an estimate from
``.noise`` at ss_cold, integrated over the sensing bandwidth (``make
noise``), and is given in ``doc/budgets.rst``. ngspice has no periodic
noise analysis, so it is labelled there as an estimate.

6 Model
=======

The real-number model (``model/readpath_model.sv``) gives the SEN-to-DOUT
delay against the differential input current and the offset, the wake
time and the sleep leakage. The model bench fits its parameters at each
corner from short block runs and compares its delay with the
transistors' on the delay bench's condition (row ``model_agreement``).
The equations, the parameters at each corner and the agreement are in
``doc/model.rst``. The plot below gives the delay against the input
current at ss_cold and tt, model and transistors on one axis.

.. image:: plots/model_delay.png

7 Sequencer
===========

The sequencer's self-checking bench runs the sequencer and the model in
Icarus from random stimulus with a fixed seed and checks every output on
every cycle against a reference written from the sequencer's timing
(row ``logic_bench``). The reset test checks every output after reset
for an unknown or wrong value (row ``logic_reset``). Their cases and
counts are in ``doc/logic.rst``. The sequencer is placed and routed by
the kit's stock OpenROAD flow on sky130hd at 400 MHz, timed at the slow
and fast Liberty with a 5% derate (rows ``logic_setup``, ``logic_hold``
and ``logic_routed``), as ``doc/flow.rst`` describes.

8 Plots
=======

The plots below are made by ``scripts/plots.py`` from the waveforms of
the sign-off run named in section 5, on the extracted core. The first
gives four reads of the read bench at tt, the second the delay bench's
weak read at ss_cold against the applied offset.

.. image:: plots/read_tt.png

.. image:: plots/delay_ss_cold.png

The drawn core is shown below, made from the GDS by
``scripts/layout_png.py``. The gm/ID tables and their plots are in
``doc/gmid/``.

.. image:: plots/core.png

9 Area
======

The core is drawn by ``layout/core.py``, with its four cells stacked in
one column. Its width and area are given in section 5, from the analog
run. It is within the plan's width of 40 um and over the plan's area of
1,500 um2, because the conveyor's four matched 14.5 um poly resistors
and their dummies take 379 um2. That is their resistor implant region,
19.1 by 19.9 um, measured on the GDS that ``make layout`` draws at
commit dfb9028, whose drawing is that of the run named in section 5.

10 Corner crossings
===================

Each block's shortest bench was also run outside the five sign-off
corners, at the crossings of process, supply, temperature and passives.
The figures and misses are in ``doc/crossings.rst``, written by ``make
crossings``.

11 Open items
=============

Every row that is not met and every part not built is listed, with its
measured value and reason, in ``signoff/pending``. The budgets are
closed again in ``doc/budgets.rst``, the review findings are in
``doc/design_review.rst``, and each design failure has a note in
``doc/notes/``.
