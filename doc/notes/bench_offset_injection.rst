.. ==============================================================
.. bench_offset_injection.rst   Offset currents that loaded the column
.. ==============================================================

Offset currents in the benches
==============================

Failure
-------

Once the bit lines were clamped between reads, the offset bench at
ss_cold gave a bimodal result (30 samples, schematic, 2026-12-25): a
third of the samples came out at 16 to 21 uA and sigma read 8.1 uA. The
delay bench read its read of 1 wrong at ss_cold with 10 uA applied, and
1.86 ns with 5 uA, against 1.27 ns with none.

Cause
-----

Both benches drew their current from BL as a DC source. Between reads
it pulled the clamped bit line about 0.3 V off its level, and during
the reads of 0 it added to the cell's own current, so the read side of
the conveyor ran short of load current. The offset search also bisected
over -30 to +30 uA. At 15 uA and more some samples read the wrong way
again, so the bisection could settle on that second flip.

Fix
---

The injected current follows CL in the offset bench and the word line
of the measured read in the delay bench, because an offset draws no
current from an idle column. The offset search widens its bracket from
zero by doubling before it bisects, so it finds the flip nearest zero.
The same 30 samples then gave a single group, sigma 1.64 uA and mean
1.19 uA at ss_cold (schematic, 2026-12-25).

Search length
-------------

The bisection inside the bracket was cut from seven halvings to five,
because the offset bench was most of CI's run time. On the 30 samples
of the offset row at tt (extracted core, 2026-12-25), the five-halving
search moved each sample by at most 47 nA from the seven-halving run of
the same seeds, the mean from -0.514 to -0.514 uA and the sigma from
1.632 to 1.635 uA.
