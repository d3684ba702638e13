.. ==============================================================
.. offset_sources.rst   Offset larger than its budget
.. ==============================================================

Offset larger than its budget
=============================

Failure
-------

The first offset run gave a sigma of 4.3 uA at ss_cold and 4.6 uA at
ff_hot, against a budget near 2 uA, so six sigma exceeded the ss_cold
read current of 17.6 uA.

Cause
-----

The latch pair was drawn at 1.4 um2. Widening it four times, with
nothing else changed, took sigma at ss_cold to 1.2 uA, with the mean
moved to +3.5 uA. That latch took over 2 ns to resolve at ss_cold and the
offset search judges DOUT 2.4 ns after SEN, so part of that drop may come
from reads that had not resolved in time. The later changes
for speed (mirror copies at twice N1, wider separation devices and
output inverters, the new output latch) brought it back to 2.5 uA at
ss_cold and 3.35 uA at ff_hot in the reference run; which of them costs
the most was not isolated. A run with a 10 mV source in series with one
gate at a time gives the present shares (``doc/budgets.rst``, section
4): N1 against N2 2.1 uA, the mirror copies 1.1 uA, the loads 0.7 uA
and the separation devices 0.6 uA at ss_cold.

Fix
---

Doubling N1, the mirror copies, the separation devices and the loads was
tried and made sigma worse (3.7 uA at ss_cold, 4.2 uA at ff_hot), against
2.5 uA predicted from the shares: with the extra gate capacitance the
data lines are still moving when SEN rises, 2.5 ns after CL. That step
was taken back. The case stays open, held by project rows and listed in
signoff/pending. The next steps are to lower gm/ID in N1 and the mirror
copies without adding capacitance, for example by source degeneration
with kit resistors, which costs headroom at ss_cold; to make the replica
track the cell over supply, since at ff_hot the loads run at 2.7 times
the cell and every pair's share grows with them; and to find which of
the speed changes undid the gain of the wider latch pair.

Matched degeneration with poly resistors then brought sigma to 1.21 uA
at ss_cold and 1.95 uA at ff_hot. The corners still above 1.5 uA are
described in the note "Offset sigma above 1.5 uA at three corners".
