.. ==============================================================
.. flow.rst   Sequencer through the stock OpenROAD flow
.. ==============================================================

================================
Sequencer, placed and routed
================================

1 Description
=============

The sequencer (``rtl/sequencer.sv``) is synthesised, placed and routed on
sky130hd by the kit's stock OpenROAD flow scripts, unchanged, from
``$FLOW_HOME``. ``flow/flow.sh`` runs them from synthesis to the final
report in ``build/flow/``, with the settings of ``flow/config.mk`` and the
constraints of ``flow/constraint.sdc``, and then prints three figures of
the routed design: the worst setup slack and the worst hold slack over
both timing corners, and the count of routing and antenna violations.
The flow's own ``lvs`` target fails as installed and is not run.

The slacks come from the final stage, which times the routed database
with its extracted parasitics at both corners. The violations are the
detailed router's remaining errors plus the nets that its last antenna
check flags. A missing or unreadable report stops the script with a
non-zero exit. The sign-off configuration runs the script as its
``flow`` bench, so ``make test`` judges the rows logic_setup,
logic_hold and logic_routed. ``make flow`` runs it alone.

2 Settings
==========

The flow runs with the settings below.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - reason
   * - platform
     - sky130hd
     -
   * - clock
     - 2.5 ns on ``clk`` (400 MHz)
     - the bench clock of the specification
   * - timing corners
     - slow: ``sky130_fd_sc_hd__ss_n40C_1v60``, fast: ``sky130_fd_sc_hd__ff_n40C_1v95``
     - at 1.60 V the ss cells are slower at -40 C than at 100 C
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
     -
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     -
   * - synthesis library
     - the slow corner's
     - setup binds there
   * - front end
     - read_slang, built into Yosys
     -
   * - flops not used
     - ``dfstp``, ``dfsbp``, ``dfbbp``, ``dfbbn``
     - an asynchronous set flop takes 1.2 to 1.4 ns from clock to Q at the slow corner, twice a reset flop's
   * - core utilisation
     - 40%
     -
   * - threads
     - 2 (``NUM_CORES``)
     -

3 Constraints
=============

The ports are constrained as below. The host drives the inputs from its
own registers on ``clk``, and the outputs feed the column's buffers and
word-line drivers, so each side is given 30% of the cycle outside the
block. Every input is driven by a ``sky130_fd_sc_hd__buf_2``, and every
output carries 10 fF.

.. list-table::
   :header-rows: 1

   * - ports
     - constraint
   * - start, write, addr, din, wake_wait, sleep_req
     - input delay 0.75 ns (max), 0.10 ns (min)
   * - sleep, cl, sen, we, wdata, busy, wl
     - output delay 0.75 ns (max), 0 ns (min)
   * - rst_n
     - asynchronous, at most 2.5 ns to every register, removal not timed

The host must release rst_n while start is low. Every register's next
value is then its reset value, so a release at any point of the cycle
leaves the state unchanged.

4 Results
=========

The figures below come from ``flow/flow.sh`` on 2 threads, on
2026-12-25, with the sequencer as committed. They are the final
report's worst slacks over both corners and the router's and antenna
checker's counts.

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - limit
     - status
   * - setup slack
     - 0.052 ns
     - at least 0
     - met
   * - hold slack
     - 0.117 ns
     - at least 0
     - met
   * - routing and antenna violations
     - 0
     - at most 0
     - met

The setup slack is taken at the slow corner. The worst paths run from
the state flops to the write-data flop, and from the address inputs
through the predecode into the word flops. The first routed sequencer
missed setup by 0.565 ns, and the note on the sequencer's setup at the
slow corner gives the changes that closed it. The run took 132 s.

5 Area
======

The routed sequencer has the cells and area below (same run, final
report).

.. list-table::
   :header-rows: 1

   * - item
     - count
     - area
   * - flops
     - 43
     - 1076 um2
   * - logic gates and inverters
     - 83
     - 549 um2
   * - clock tree buffers
     - 6
     - 129 um2
   * - buffers added by repair
     - 52
     - 382 um2
   * - tap cells
     - 50
     - 63 um2
   * - standard cells, fill excluded
     - 234
     - 2198 um2
   * - die
     -
     - 4419 um2
