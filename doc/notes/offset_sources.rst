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

The latch pair was widened to 5.6 um2 (NMOS) and 2.8 um2 (PMOS), the
mirror copies to twice N1, and N1 to 28 um2. The case stays open: the
remaining sigma is held by project rows and listed in signoff/pending.
The next step is to lower gm/ID in N1 and the mirror copies, for example
by source degeneration with kit resistors, which costs headroom at
ss_cold.
