.. ==============================================================
.. bitline_degeneration.rst   Bit-line difference doubled by degeneration
.. ==============================================================

Bit-line difference doubled by degeneration
===========================================

Failure
-------

With the source resistors of the conveyor and the mirror copies, the
read bench's largest BL - BLB while sensing rose from 53.6 to 145.4 mV at
ss_cold and from 62.1 to 140.0 mV at sf_cold, against 50 mV. It is 75.3
mV at ff_hot and 60.7 mV at tt. All 32 reads stay correct at ss_cold,
sf_cold, tt and ff_hot.

Cause
-----

The largest difference is now in the first read after waking, at the
moment SEN rises, and the later reads reach 65 to 68 mV there against 32
to 41 mV before. The difference decays through the read to about 25 mV,
below its former settled value, since it is the cell current times an
input resistance that settles. Degeneration lowers the effective gm of
N1 and N2 by 1 + gm R, about 2.4 at ss_cold, so the data lines and with
them the bit lines settle more slowly after CL, and SEN, 2.5 ns later,
finds them further from their settled difference.

The figures below are from the read bench on the schematics on
2026-12-25, the first circuit and the degenerated one run the same day.

.. list-table::
   :header-rows: 1

   * - circuit
     - corner
     - first read after waking
     - other reads, largest
   * - first circuit
     - ss_cold
     - 53.6 mV
     - 31.6 mV
   * - first circuit
     - sf_cold
     - 62.1 mV
     - 41.3 mV
   * - degenerated
     - ss_cold
     - 145.4 mV
     - 64.7 mV
   * - degenerated
     - sf_cold
     - 140.0 mV
     - 67.7 mV
   * - degenerated, P1 and P2 at 64 um
     - ss_cold
     - 154.6 mV, 31 reads correct
     -
   * - degenerated, preset diode with 22 um of res_high_po_0p35
     - ss_cold
     - 146.4 mV, 31 reads correct
     -

Fix
---

Not found yet. The row was already open, and the clamp that holds the
bit lines near their sensing level while CL is low is the planned fix
for the first read. Less degeneration trades the offset against the
bit-line difference; a smaller resistor under the copies than under N1
and N2 would keep the data lines fast but spoil the mirror ratio, and
has not been tried.
