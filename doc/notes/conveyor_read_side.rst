.. ==============================================================
.. conveyor_read_side.rst   Conveyor saturation and input resistance
.. ==============================================================

Conveyor saturation and input resistance
========================================

Failure
-------

On the schematic P1 sits 44 mV out of saturation at ff_hot, and the
conveyor's input resistance at the read point is 4.4 to 4.9 kohm (8.0
kohm at ff_hot), so the project row on rin times the cell current reads
86 to 200 mV against 35 mV. The bit-line difference while sensing is
85 to 92 mV at SEN in every read at ss_cold, and 116 to 121 mV at ff_hot.

Cause
-----

The resistance follows from the read side's current, (k - 1) I_cell,
which is 5.3 to 7.4 uA at the cold corners and 3.5 to 6.0 uA at ff_hot.
At that current both 1/gm(P2) and 1/gm(N2) are several kilohms and their
difference does not vanish. At ff_hot the selected cell's high side also
pushes about 4.6 uA into the other bit line through its access device,
because the lines sit near 0.7 V there.

The bit-line difference in a read is not set by rin, however. The
conveyor's own large-signal difference at the read point is only 29 to
37 mV at the cold corners (conveyor bench, same runs). At the CL edge
both lines first dip about 90 mV while the read lines share charge with
them. Until the data lines have separated, the PMOS pair carries the
current difference as a difference of V_SG, 60 to 100 mV, and the data
lines separate only at about I_cell / C_DL, with C_DL the gates of N1,
the latch's mirror copies and P2. At ff_hot the lines are still 97 mV
apart at SEN, 2.5 ns after CL, where the settled value is 47 mV.

Attempts
--------

The trials below are schematic runs of copies of the conveyor and
conveyor margins benches at all five corners, with the read bench at
ss_cold and ff_hot and the delay bench at ss_cold, on 2026-12-25. rin is
taken from a 1 uA step at the read point. The delay bench ran with the
clamp's recovery stacks in place (1.377 ns with the present conveyor),
and so did the read bench of the third row; the read bench runs of the
first and fourth rows used the clamp before those stacks.

.. list-table::
   :header-rows: 1

   * - change
     - rin at the read point
     - rin times I_cell
     - rin at balance
     - P1 margin, ff_hot
     - load margin, sf_cold
     - read bench at SEN
     - delay, ss_cold
   * - present conveyor
     - 4.8 to 4.9 kohm; 8.0 at ff_hot
     - 86 to 200 mV
     - 1.8 to 4.0 kohm
     - -44 mV
     - 206 mV
     - 85 to 92 mV ss_cold, 116 ff_hot
     - 1.377 ns
   * - P wells on VDD
     - 4.1 to 4.3 kohm; 5.7 at ff_hot
     - 77 to 145 mV
     - 1.8 to 2.8 kohm
     - +117 mV
     - 160 mV
     - not run
     - 1.484 ns
   * - P wells on VDD, P1 and P2 at 64 um
     - 3.2 to 3.5 kohm; 4.3 at ff_hot
     - 62 to 111 mV
     - 1.4 to 2.2 kohm
     - +106 mV
     - 185 mV
     - 97 mV ss_cold
     - 1.515 ns
   * - as above, P resistors at 0.75 of the N resistors
     - 2.4 to 2.7 kohm; 3.6 at ff_hot
     - 46 to 93 mV
     - 0.65 to 1.4 kohm
     - +106 mV
     - 192 mV
     - 72 to 79 mV ss_cold, 107 ff_hot
     - not run
   * - as above, P resistors halved
     - 1.5 to 1.9 kohm; 2.9 at ff_hot
     - 30 to 75 mV
     - latched at ss_cold and sf_cold
     - +105 mV
     - 200 mV
     - not run
     - not run

The wells on VDD fix P1's saturation at every corner, but on the
schematic the higher bit-line level cost 0.11 ns of the delay row at
ss_cold, and the wider pair 0.14 ns, through the data lines' charge. No
trial reaches the 35 mV row at ff_hot, and the bit-line difference in a
read falls by at most a sixth.

Fix
---

Once the pass devices and the delay chain had been changed (notes on
the pass devices and on the delay chain), the wells on VDD were tried
again on the extracted core, where they also take the wells' capacitance
off the read lines. The replica's level reference carries a PMOS diode
that stands for P1, and its well had to move to VDDA as well: without
that, the replica's drain sat below the bit lines and the load ratio fell
to 1.16 at ff_hot. The runs below are ``signoff sim`` on the extracted
core, 2026-12-25.

.. list-table::
   :header-rows: 1

   * - quantity
     - wells on the sources
     - wells on VDD
   * - P1 margin to saturation, ff_hot
     - -44.7 mV
     - +141 mV
   * - bit-line difference, five corners
     - 86 to 127 mV
     - 79 to 101 mV
   * - rin times the cell current, ff_hot and sf_cold
     - 190 and 100 mV
     - 97 and 89 mV
   * - load margin to saturation, sf_cold
     - 190 mV
     - 143 mV
   * - load over cell current, five corners
     - 1.22 to 1.38
     - 1.20 to 1.37
   * - offset sigma, five corners (30 samples)
     - 1.26 to 1.57 uA
     - 1.07 to 1.26 uA
   * - delay, ss_cold
     - 1.053 ns
     - 1.089 ns

The wells on VDD were kept. The input-resistance row and the bit-line
row stay open.

Still open
----------

The bit-line difference needs data lines that separate within a
fraction of the 2.5 ns from CL to SEN: less charge on DL and DLB (the
mirror copies are two thirds of it) or more read-side current. Both
move the delay row and the energy row, so they wait for the latch and
the bias to be sized against their own budgets first.
