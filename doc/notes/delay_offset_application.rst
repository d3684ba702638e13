.. ==============================================================
.. delay_offset_application.rst   How the delay bench applies the offset
.. ==============================================================

Offset applied in the delay bench
=================================

Failure
-------

The delay row misses at ss_cold on the extracted core, 1.920 ns against
1.5 ns, with the worst-case offset of 12.7 uA drawn from BLB while word
0 (a 0, on BL) is read. The model bench's latch runs showed that most of
the excess does not come from the differential input: at ss_cold a read
of 4 uA took 1.51 ns alone and 1.92 ns with 12 uA drawn from the other
bit line.

Cause
-----

A current drawn from the bit line that the read does not pull comes out
of the conveyor branch that feeds the latch's winning side, which then
discharges its node from about half the load current at ss_cold. Most
of the real offset is threshold mismatch in the conveyor and the latch,
which moves the decision without taking current from either branch,
and only the loads' share acts as a current. Every way of applying the
offset as a bench current is therefore an approximation, and the delay
depends on which one is chosen.

Runs
----

Each run below is the delay bench at ss_cold on the extracted core with
12.7 uA, changed only in how that current is applied, on 2026-12-25.
The first and the last two rows are runs of ``signoff sim``; the two
single-read rows are copies of its deck, run with its start-up file.
Reads 3 and 4 are the reads of word 1 (a 1) and word 0 (a 0) after a
read of the other value, and read 7 is a 1 after a 0.

.. list-table::
   :header-rows: 1

   * - application
     - read of 0
     - read of 1
   * - drawn from the other bit line during the measured read (the
       committed bench)
     - 1.920 ns (read 4)
     - 2.049 ns (read 3)
   * - fed into the read's own bit line during that read only
     - 1.474 ns (read 4)
     - 1.494 ns (read 3)
   * - fed into the read's own bit line during every read of both words
     - 1.351 ns (read 4)
     - 1.343 ns (read 3)
   * - fed into BL while CL is high, up to read 4, as the offset bench
       injects it, then into BLB
     - wrong read (read 4)
     - not reached

Fix
---

None yet, and the bench is unchanged. Feeding the current into the
read's own bit line brings the row within 1.5 ns, but by 6 ps, and the
application closest to the offset bench's own, a fixed current into BL
that also strengthens the read of 1 before the measured read of 0,
turns that read wrong at ss_cold. That run says the history of a strong
previous read, not the latch's speed, bounds a read near the offset, and
it stays open beside the delay row. A fair figure needs the offset
applied as mismatch in the devices themselves (a threshold shift on the
pair that dominates), and that bench is not built.
