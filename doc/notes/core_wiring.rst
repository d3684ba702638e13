.. ==============================================================
.. core_wiring.rst   Wiring of the drawn sense core
.. ==============================================================

Drawn core wiring
=================

1 Design
--------

Every cell of the core is drawn as an NMOS row under a PMOS row, and the two rows face each other across one gate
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

The current latch keeps its matching. The mirror copies are drawn in
common centroid (ABBAABBA), and every run of one letter is an island on
its own source (SMA or SMB), with a dummy island at each end. Their
drain and source rows are fixed in the order XB, SMB, SMA, XA from the
substrate rail up and spread evenly over the copies' diffusion rather
than packed, 1.33 um apart. XB lies beside the rail and XA beside the
copies' gates. That order offsets the heavier AB and its larger SENI
coupling, so the reads of 0 and of 1 take the same time on the delay
bench. The B rows are drawn as long as the A rows, which ABBAABBA puts
at both ends, so XA and XB carry the same length of wire. The two
source resistors (res_high_po_2p85, l = 6.65 um) lie side by side under
the mirror. Their outer heads are
joined to the substrate rail with met1, and their inner heads reach the
SMA and SMB rows through met2 columns. The cross-coupled NMOS are four
islands of two fingers of 2.5 um (ABBA) between two dummies. The
cross-coupled PMOS repeat the NMOS islands directly above them, so the
straps of A and AB from both rows meet on the same lines and never
cross. The separation devices sit beside the SEN buffer, so SENI stays
short, and the equaliser xeqx lies between them with XA on its left and
XB on its right, so the group is mirrored about its gate. The precharge
devices and xeq form one diffusion (VVDD, AB, A, VVDD) under three SENI
gates, which is also mirrored. xs2p is four fingers of 1.75 um.

SENB falls while xeq still shorts A to AB, so its kick is lost, and only
the rise of SENI, which releases the pair, leaves a difference on A and
AB. The PMOS row is therefore slid to the place, within one track of the
fewest, where the SENI track lies beside A and AB for equal lengths. The
other pairs (XA and XB, YA and YB, SMA and SMB, OUT and OUTB) break
ties. A substrate rail still runs between the mirror and the latch row
for the latch-up rule.

The conveyor has the same two rows. The diode sinks are one
common-centroid set of islands (ABBAABBA) with a dummy at each end, and
P1 and P2 sit above them as P1, P2, P1, each in a well on its own
source (SP1 or SP2), with two fingers of 8 um on each side and four in
the middle. The drains of the sinks and of P1 and P2 cross into the gate
channel. A data line entering from one row would meet the other line
entering from the other row beside it, so each row has its own DL and
DLB track in the channel, the PMOS row's above the NMOS row's, and one
met2 column joins the two tracks of each line. The preset and the foot
switches follow the sinks in the NMOS row.

The four source resistors of the conveyor (res_high_po_2p85,
l = 14.5 um) form one row under the transistors, in the order N1, P1,
P2, N2, so each pair is centred on the row. All have the same
orientation, with the a terminal on the left. A dummy resistor of the
same size lies at each end of the row with both heads on VSS, so the
four see the same neighbours. LVS drops the dummies as shorted devices.
A substrate rail runs on each side of the row. RBL and RBLB are labelled
on the left heads of P1's and P2's resistors, and the other heads reach
their tracks through met2 columns.

In the output latch, D lies between the write-0 NMOS stack and the
write-1 PMOS stack, and DB between the other two, with the holding
inverters between them and the DOUT driver next to D. The driver's PMOS
is two fingers of 2 um. The header's
device is drawn as ten fingers of 3 um.

2 Results
---------

All figures below were made on 2026-12-25 with `signoff run
signoff/core.toml`, on Magic's extraction of each cell (capacitance
only). DRC in both decks, LVS and the planted latch fault passed. The
core rows are given in the table below.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - latch_resolve
     - 0.75 ns
     - 0.503 ns
     - 0.934 ns
     - 0.433 ns
   * - output_latch_write
     - 0.35 ns
     - 0.231 ns
     - 0.344 ns
     - 0.176 ns
   * - header_rail_rise
     - 2.0 ns
     - 0.915 ns
     - 1.243 ns
     - 0.763 ns
   * - conveyor_input_resistance
     - above 0
     - 4626 ohm
     - 4599 ohm
     - 7695 ohm

The latch bench reads 1 only. The delay of both polarities from SEN to
DOUT was simulated on the read path at ss_cold with `signoff sim
signoff/readpath.toml delay --corner ss_cold`, on the extracted core and
with `--schematic`. The read of 0 is the delay bench itself (word 0,
read 4, 10 uA at BLB while WL0 is high). The read of 1 was run on a copy
of that bench outside the project, with the opposing current at BL
following WL1 and the measurement on read 3. The results are given in
the table below, against a limit of 1.5 ns.

.. list-table::
   :header-rows: 1

   * - read
     - extracted
     - schematic
   * - 0 (read 4)
     - 1.687 ns
     - 1.187 ns
   * - 1 (read 3)
     - 1.702 ns
     - 1.163 ns

The cell sizes are listed in the table below. Their sum is 2063 um2,
above the 1500 um2 goal.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - height
     - area
   * - conveyor
     - 26.21 um
     - 41.08 um
     - 1076.6 um2
   * - current latch
     - 26.54 um
     - 25.82 um
     - 685.1 um2
   * - header
     - 11.36 um
     - 11.29 um
     - 128.3 um2
   * - output latch
     - 14.06 um
     - 12.29 um
     - 172.9 um2

3 Wiring loads
--------------

The table below gives the wiring capacitance of the nets that set the
two stage times and the data lines, summed over every coupling of the
net in the extraction.

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - capacitance
   * - conveyor
     - DL, DLB
     - 16.0 fF, 16.8 fF
   * - current latch
     - DL, DLB
     - 10.1 fF, 9.9 fF
   * - current latch
     - A, AB
     - 10.2 fF, 10.6 fF
   * - current latch
     - XA, XB
     - 11.4 fF, 12.1 fF
   * - current latch
     - SMA, SMB
     - 13.5 fF, 12.6 fF
   * - current latch
     - SENI
     - 6.9 fF

XA and XB carried 14.7 fF and 14.6 fF with the copy-drain rows packed
at 0.40 um.

Note that a weak read is decided by less than a femtofarad of imbalance
between the two sides. The couplings that differ between the two sides
are listed in the table below.

.. list-table::
   :header-rows: 1

   * - coupling
     - A side
     - B side
   * - to SENI (A, AB)
     - 0.80 fF
     - 0.91 fF
   * - to SENB (A, AB)
     - 0.00 fF
     - 0.30 fF
   * - to VVDD (A, AB)
     - 1.40 fF
     - 1.02 fF
   * - to VSS (A, AB)
     - 2.02 fF
     - 2.34 fF
   * - to VSS (XA, XB)
     - 1.05 fF
     - 2.13 fF
   * - to DL (XA), to DLB (XB)
     - 2.50 fF
     - 1.74 fF
   * - to VSS (YA, YB)
     - 1.24 fF
     - 0.44 fF
   * - to VSS (SMA, SMB)
     - 2.23 fF
     - 1.46 fF

The SENI coupling sets the balance of the two reads. With the precharge
diffusion in the order VVDD, A, AB, VVDD, the copy rows in the order
SMA, XA, XB, SMB and the PMOS row slid for SENI against SENB, AB was
coupled to SENI by 0.31 fF more than A. The read of 0 then took 1.855 ns
and the read of 1 1.596 ns on the extracted core, and the latch row was
0.756 ns at ss_cold. Because the latch bench reads the polarity that
this imbalance favoured, its row rose as the two reads were brought
together.

4 Poly resistors
----------------

The layout script draws the kit's high-value poly resistor
(sky130_fd_pr__res_high_po_0p35, _0p69, _1p41 and _2p85) as Magic's own
generator does: poly body with the resistor marker (66/13) over the
length l, 2.08 um poly heads with a 2.0 um licon slot, li, mcon and
met1 on each head, and P+ implant, NPC and RPM around the whole
device. The substrate under it is the third terminal. Resistors side by
side are placed at the generator's pitch (0.48 um of poly between
bodies) under one RPM and one P+ implant, because the single devices'
layers leave slivers between neighbours that fail rpm.2 and psdm.1.

Magic reads the body as l less 0.16 um and holds it to 0.35 um
(P+ poly.1a), so l must be at least 0.51 um. The kit's generator fails
the same rule at its default of l = 0.5. Cells of l = 0.51 and 3.0
(0p35), 1.0 (0p69), 2.0 (1p41) and 0.51, 6.65 and 14.5 (2p85), and a row
of two 2p85 resistors between two dummies, passed DRC in both decks and
LVS in a configuration kept outside the project, and Magic extracted l
as drawn.

5 Open items
------------

Both reads miss the delay row at ss_cold on the extracted core, by
0.19 ns for the read of 0 and 0.20 ns for the read of 1, and the latch
row misses by 0.18 ns. The wiring adds about 0.5 ns to each read. On the
earlier drawing, a copy of the delay bench outside the project, with
every extracted coupling of A and AB removed, took 1.48 ns for the read
of 0 against 1.855 ns with them, so the wire of the latch nodes (3.7 fF
between A and AB alone) is the largest share. The core area is 563 um2 above its goal,
and the conveyor's resistor row leaves 6.7 um of the cell's width unused
beside it.
