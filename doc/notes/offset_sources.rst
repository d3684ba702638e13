.. ==============================================================
.. offset_sources.rst   Offset larger than its budget
.. ==============================================================

Offset larger than its budget
=============================

Failure
-------

The first offset run gave a sigma of 4.3 uA at ss_cold and 4.6 uA at
ff_hot, against a budget near 2 uA, so six sigma exceeded the ss_cold
read current.

Cause
-----

A run with a 10 mV source in series with one gate at a time (nominal
models, ss_cold) gave each pair's sensitivity. Combined with the kit's
mismatch of each pair (a 30-sample run of the pairs alone), the shares
were: N1 against N2 about 1.9 uA, the loads 1.1 uA, the mirror copies
1.0 uA, the separation devices 0.7 to 1.4 uA, and the latch pair, at
first 1.4 um2, about 4 uA. N1 and the mirror copies sit near weak
inversion at L = 0.35 um, where widening them barely helps, because
gm/ID rises as the area grows.

Fix
---

The latch pair was widened to 5.6 um2 (NMOS) and 2.8 um2 (PMOS) and the
mirror copies to twice N1, which brought sigma to 2.8 uA at ss_cold and
3.5 uA at ff_hot. Doubling N1, the mirror copies, the separation devices
and the loads on top of that made sigma worse (3.7 and 4.2 uA), against
a prediction from the sensitivities of 2.5 uA at ss_cold: with the extra
gate capacitance the data lines are still moving when SEN rises, 2.5 ns
after CL, so the decision no longer depends on the static currents
alone. That step was taken back. The case stays open: sigma is held by
project rows and listed in signoff/pending. The next step is to lower
gm/ID in N1 and the mirror copies without adding capacitance, for example
by source degeneration with kit resistors, which costs headroom at
ss_cold, and to make the replica track the cell at ff_hot, where the loads
run at 2.7 times the cell and every pair's share grows with them.
