.. ==============================================================
.. sequencer_setup.rst   Sequencer setup missed at the slow corner
.. ==============================================================

Sequencer setup at the slow corner
==================================

Failure
-------

The first routed sequencer missed setup by 0.565 ns at the slow corner
(``sky130_fd_sc_hd__ss_n40C_1v60``, 5% derate, 400 MHz), while hold and
routing were clean (``flow/flow.sh``, 2026-12-25). It reached 326 MHz.

Cause
-----

At -40 C and 1.60 V a reset flop takes 0.75 to 1.0 ns from clock to Q
and 0.16 to 0.36 ns of setup, so about 1.2 ns of the cycle is left for
logic. The word-line flops loaded `1 << word` under an enable decoded
from the state and from the wait counter's zero test, which synthesis
shared with the decrement. That path took five gates and a buffer tree
for the sixteen flops.

Attempts
--------

Each attempt was run with ``flow/flow.sh`` on 2 threads on 2026-12-25,
and each passed the logic bench and the reset test before the flow.

.. list-table::
   :header-rows: 1

   * - change
     - worst setup slack
     - worst path
   * - first sequencer
     - -0.565 ns
     - wait counter to the word-line flops
   * - word decoded when the access is accepted, end of the wait flagged
       one edge ahead
     - -0.728 ns
     - IDLE state flop through the counter's load mux
   * - counter, flag and word loaded on every idle edge and run down in
       every other state, so no decode of start reaches them
     - -0.451 ns
     - state flop through the word-line enable
   * - word-line load and clear as flops set one edge ahead, and the
       flow's repair over every failing endpoint instead of the worst 5%
     - -0.030 ns
     - address inputs through a four-input OR of the word decode
   * - word predecoded into two one-hot halves, one AND gate a word line
     - 0.052 ns
     - state flop to the write-data flop

Fix
---

The last row is the committed sequencer. Its timing at the clock edges
is unchanged, so the co-simulated benches and the logic bench's
reference see the same sequence, and the logic bench and the reset test
still count no failure.
