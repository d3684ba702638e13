.. ==============================================================
.. core_wiring.rst   Wiring of the drawn sense core
.. ==============================================================

Drawn core wiring
=================

1 Design
--------

The current latch, the output latch and the header are drawn as an NMOS
row under a PMOS row, and the two rows face each other across one gate
channel. A drain whose net is also a gate net of the cell crosses into
that channel on li, so an inverter output, a latch node or a port such
as DOUT needs a single met1 track and no met2 column. Such a drain sits
at least 0.34 um from the head contacts beside it, and a lone end gate
beside it takes its head out over the end of the diffusion, which
widens the li gap to the drain's strap.

Every cell is drawn twice. The first pass finds where the contacts of
each net fall, and the second packs the tracks of every band onto as
few rows as their spans allow, at a pitch of 0.40 um. A strap that
enters the channel from the NMOS side must end below any strap of
another net that enters beside it from the PMOS side, so the packing
follows those pairs, and the PMOS row is slid in 50 nm steps until such
an order exists. The row count, and so the cell height, follows from
the devices, so new widths and finger counts drop into the tables.

The current latch keeps its matching. The mirror copies are
one common-centroid diffusion (ABBAABBA) with a dummy at each end, and
the cross-coupled NMOS are four islands of two fingers (ABBA) between
two dummies. The cross-coupled PMOS repeat the NMOS islands directly
above them, so the straps of A and AB from both rows meet on the same
lines and never cross, and only the PMOS right of the pair slide. The
separation devices sit beside the SEN buffer, so SENI stays short. The
dummies of the latch row tie their gates to their own sources. A
substrate rail still runs between the mirror and the latch row for
the latch-up rule.

In the output latch, D lies between the write-0 NMOS stack and the
write-1 PMOS stack, and DB between the other two, with the holding
inverters between them and the DOUT driver next to D. The header's
device is drawn as ten fingers of 3 um.

2 Results
---------

All figures below were made on 2026-12-25 with `signoff run
signoff/core.toml`, on Magic's extraction of each cell (capacitance
only), unless the table names another run. The core rows are given in
the table below.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - ss_cold, schematic
     - ss_cold, before
   * - latch_resolve
     - 0.75 ns
     - 0.695 ns
     - 1.033 ns
     - 0.553 ns
     - 0.845 ns
     - 1.164 ns
   * - output_latch_write
     - 0.35 ns
     - 0.301 ns
     - 0.454 ns
     - 0.226 ns
     - 0.357 ns
     - 0.510 ns
   * - header_rail_rise
     - 2.0 ns
     - 0.943 ns
     - 1.285 ns
     - 0.782 ns
     -
     -
   * - conveyor_input_resistance
     - above 0
     - 1777 ohm
     - 2519 ohm
     - 1599 ohm
     -
     -

The delay bench of the read path (`signoff sim signoff/readpath.toml
delay --corner ss_cold`) gave 1.739 ns from SEN to DOUT on the
extracted core, against 1.930 ns before and 1.371 ns on the schematics.
The schematic figures of the latch and output latch are from `signoff
sim` with `--schematic` on the same date.

The cell sizes are listed in the table below.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - height
     - area
     - before
   * - conveyor
     - 25.90 um
     - 22.26 um
     - 576.4 um2
     - 576.4 um2
   * - current latch
     - 22.82 um
     - 18.43 um
     - 420.5 um2
     - 552.8 um2
   * - header
     - 11.36 um
     - 13.08 um
     - 148.6 um2
     - 116.4 um2
   * - output latch
     - 14.06 um
     - 12.48 um
     - 175.5 um2
     - 189.6 um2

3 Wiring loads
--------------

The table below gives the wiring capacitance of the nets that set the
two stage times, summed over every coupling of the net in the
extraction.

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - before
     - now
   * - current latch
     - A, AB
     - 13.7 fF, 12.9 fF
     - 10.1 fF, 10.2 fF
   * - current latch
     - XA, XB
     - 13.2 fF, 11.2 fF
     - 12.0 fF, 10.7 fF
   * - current latch
     - SENI
     - 9.8 fF
     - 4.9 fF
   * - output latch
     - D, DB
     - 8.2 fF, 6.1 fF
     - 5.0 fF, 4.1 fF
   * - output latch
     - DX
     - 5.0 fF
     - 2.2 fF
   * - output latch
     - SENB
     - 4.8 fF
     - 4.0 fF

The extracted netlists with their wiring capacitors removed give
0.841 ns for latch_resolve and 0.362 ns for output_latch_write at
ss_cold, so the devices as drawn match the schematics and what remains
is wire. Removing the capacitors of one net group at a time showed A
and AB worth 0.13 ns of latch_resolve and SENI 0.08 ns, and DX worth
0.07 ns of output_latch_write and D with DB 0.045 ns. About 3.5 fF of
A's load couples to AB, mostly between the straps of the pair that
cross the gate channel side by side.

Note that XA carries 1.3 fF more wire than XB, because the ABBAABBA
mirror puts XA at both ends of its diffusion. A and AB differ by
0.13 fF and have equal junctions.

4 Poly resistors
----------------

The layout script draws the kit's high-value poly resistor
(sky130_fd_pr__res_high_po_0p35, _0p69 and _1p41) as Magic's own
generator does: poly body with the resistor marker (66/13) over the
length l, 2.08 um poly heads with a 2.0 um licon slot, li, mcon and
met1 on each head, and P+ implant, NPC and RPM around the whole
device. The substrate under it is the third terminal.

Magic reads the body as l less 0.16 um and holds it to 0.35 um
(P+ poly.1a), so l must be at least 0.51 um. The kit's generator fails
the same rule at its default of l = 0.5. Cells of l = 0.51 and 3.0
(0p35), 1.0 (0p69) and 2.0 (1p41) passed DRC in both decks and LVS in
a configuration kept outside the project, and Magic extracted l as
drawn.

5 Open items
------------

Both stage rows still miss at ss_cold, and the delay row of the read
path misses by 0.24 ns. The schematics alone are 0.095 ns over the
latch budget and 0.007 ns over the output latch budget, so sizing must
close part of it. The conveyor is not redrawn yet, and DL and DLB still
carry about 9 fF each inside the current latch and 24 fF inside the
conveyor.
