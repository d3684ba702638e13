.. ==============================================================
.. logic.rst   Logic bench and reset test of the sequencer
.. ==============================================================

=========================
Sequencer, logic benches
=========================

The sequencer (``rtl/sequencer.sv``) is checked in Icarus by two command
benches of the read path configuration, ``logic`` and ``reset``. They run
once, with no corner, because no process, supply or temperature enters a
logic simulation. ``benches/icarus.py`` compiles each bench with
``iverilog -g2012``, runs it with ``vvp`` and fails when either tool fails
or when the figure line is missing. The logic bench drives the real-number
model of the read path from the sequencer's outputs and holds its count of
failures to zero (row ``logic_bench``). The reset test holds the count of
output bits that are unknown or wrong after reset to zero (row
``logic_reset``).

1 Reference timing
==================

The logic bench compares the sequencer with a reference written from
section 3 of the read path architecture. The reference counts rising
edges from the edge that accepts ``start`` (edge 0) and places every
output on that count. The edges on which the outputs change are given
below. W is the ``wake_wait`` of a read that finds SLEEP high, and 0 for a
read that finds it low.

.. list-table::
   :header-rows: 1

   * - access
     - SLEEP
     - WL with CL or WE
     - SEN
     - busy
   * - read
     - falls on edge 0
     - WL and CL rise on edge W + 1, fall on W + 3
     - rises on W + 2, falls on W + 3
     - rises on edge 0, falls on W + 3
   * - write
     - unchanged
     - WL and WE rise on edge 1, fall on 2
     - stays low
     - rises on edge 0, falls on 3

A read while awake therefore takes four cycles from one accepting edge to
the next. A write raises WL and WE for one cycle and leaves one cycle of
recovery before busy falls. Reset sets SLEEP high and every other output
low as soon as ``rst_n`` falls.

Section 3 leaves some points open, and the reference reads them as
follows:

* ``addr``, ``write``, ``din`` and ``wake_wait`` are taken on the
  accepting edge, and ``wdata`` keeps the data of the last write.
* ``start`` is accepted on an edge where busy is low. A start seen while
  busy is dropped, not held over.
* ``sleep_req`` is a level, taken on an edge where the sequencer is idle
  and ``start`` is low. A request that ends while busy is lost.
* A write leaves SLEEP as it is, so a write from sleep runs with SLEEP
  high.

2 Logic bench
=============

The bench (``benches/rtl/logic_tb.sv``) runs 20,000 cycles of 2.5 ns from
the fixed seed 20261225 of ``$random``. Inputs change 0.25 ns after each
falling clock edge. In every cycle ``start`` is raised with a probability
of 40% and ``sleep_req`` with 25%, and ``write``, ``addr``, ``din`` and
``wake_wait`` are drawn uniformly. Reset is asserted with a probability of
1% a cycle, at one of 16 times spread over the cycle and never within
0.1 ns of a clock edge, and is held over one to three falling edges. The
sequencer's outputs drive the model's pins (``wdata`` to ``din``), and
``i_against_ua`` is 0.

Every output is compared with the reference at each falling clock edge
and 0.1 ns after each reset assertion. After each read, DOUT is compared
at the next falling edge with the data last written to that word. A word
that was never written, or whose write was cut by reset before WL fell,
is not checked for data until it is written again, and such reads are
counted. Each mismatch adds one failure, and so does each case of the
table in section 3 that is never reached. Once the sequencer and the
reference part, the mismatches go on until the next reset, so a single
slip gives a large count.

3 Cases and counts
==================

The counts below come from ``signoff sim signoff/readpath.toml logic``
(corner tt, 2026-12-25), which took 3.4 s and gave ``failures = 0``. A
count of edges counts every rising edge on which the input was high.

.. list-table::
   :header-rows: 1

   * - case
     - count
   * - writes of 0, each of the 16 words
     - 38 to 61 (779 in all)
   * - writes of 1, each of the 16 words
     - 39 to 65 (788 in all)
   * - reads of 0 with DOUT checked, each of the 16 words
     - 32 to 63 (769 in all)
   * - reads of 1 with DOUT checked, each of the 16 words
     - 29 to 56 (686 in all)
   * - reads from sleep, ``wake_wait`` 0 to 7
     - 70, 82, 86, 77, 95, 88, 81, 98
   * - reads while awake
     - 825
   * - reads of unknown words, not checked for data
     - 47
   * - edges with ``start`` high while busy
     - 4722
   * - edges with ``sleep_req`` high while busy
     - 2958
   * - SLEEP raised on request
     - 596
   * - resets in a read (with WL high, during the wait from sleep)
     - 70 (32, 32)
   * - resets in a write (with WL high)
     - 43 (19)
   * - resets while idle, the first at power-up included
     - 76
   * - output vectors compared
     - 20188

4 Reset test
============

The reset test (``benches/rtl/reset_tb.sv``) runs two sequencers. One
powers up with every input unknown, its clock included, and has reset
asserted before its clock starts. The other powers up with known inputs
that request a read while reset is asserted. Reset is then asserted in
each cycle of a read from sleep at a ``wake_wait`` of 5 and of a write,
once with the clock high and once with it low, on both sequencers. After
each assertion the 22 output bits are compared with their values after
reset 0.1 ns later, at the three falling edges while reset is held, 0.1 ns
after release and one edge later with the inputs idle. Every bit that is
unknown, high impedance or wrong is counted. The test stops with an error
if an access has already ended when its reset is due.

The cases are given below, from ``signoff sim signoff/readpath.toml
reset`` (corner tt, 2026-12-25), which took 1.9 s and gave
``unknown_outputs = 0`` over 280 output vectors.

.. list-table::
   :header-rows: 1

   * - case
     - resets
   * - power-up, inputs and clock unknown
     - 1
   * - power-up, inputs known, read requested
     - 1
   * - read from sleep, during the wait
     - 24
   * - read from sleep, WL high
     - 8
   * - write
     - 12

5 Planted fault
===============

``tests/faults/wait_short.patch`` raises the sequencer's end-of-wait
flag when the wake counter reads two instead of one. A read from sleep
with a ``wake_wait`` of 2 or more then raises WL and CL one edge early, a
wait of 1 wraps the counter and raises them seven edges late, and a wait
of 0 is unchanged. The wake bench cannot see this fault, because it
searches for the smallest passing wait and no row holds the wait itself.
The logic bench sees the wait as counted. On a copy of the project with
the patch applied, ``python3 benches/icarus.py logic`` gave
``failures = 14244`` (2026-12-25). The fault is listed for the
sign-off command against the row ``logic_bench``. Its check in a whole
sign-off run was not run here.
