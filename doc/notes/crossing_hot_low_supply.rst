.. ==============================================================
.. crossing_hot_low_supply.rst   Misses at 1.62 V and 85 C
.. ==============================================================

Misses at low supply and high temperature
=========================================

Failure
-------

``make crossings`` (schematic, 2026-12-25) found two misses outside
the five sign-off corners, recorded in ``doc/crossings.rst``. At ss,
1.62 V and 85 C the delay bench gave 1.567 ns against 1.5 ns. At
1.62 V and 85 C, P1's margin to saturation was -27 mV at ff, -75 mV at
fs and -59 mV at ff_hot with high resistors and capacitors.

Cause
-----

The cell's long access device loses mobility when hot, so the cell
reads 11 uA at ss and 85 C against 17.7 uA at ss_cold, while the
applied offset stays the same. Hot low-Vt devices also lower the bit
lines' level, so P1 runs with its source-drain voltage close to its
gate drive, near weak inversion, where the kit's vdsat exceeds it.

Fix
---

Not made. Both stand in ``signoff/pending`` under crossing_misses. The
reads themselves stay correct there (32 of 32 at every crossing).
