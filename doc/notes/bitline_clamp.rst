.. ==============================================================
.. bitline_clamp.rst   Bit-line clamp at the read level
.. ==============================================================

Bit-line clamp at the read level
================================

1 Design
--------

While CL is low, the clamp ties BL and BLB to the clamp node CP and
holds them at the level that the conveyor gives them during a read, so
that a CL edge starts no common-mode swing. CP is the top of a copy of
one read side of the conveyor: a read pass device, P2 and N2 with their
source resistors, and a foot switch. The copy's devices are 0.59 times
the width of the conveyor's and its resistors 1.69 times the value, in
the same kit poly. One load unit from VB feeds it, a third of the load
current, so it runs at 0.56 of the conveyor's current density at the
load current. That is near the mean of the two sides during a read,
where one side carries the load current and the other the load current
less the cell's (0.59 to 0.64 of the load current at the five corners).
CP therefore follows the degeneration, the corner and the load current.

The clamp is on while the column is awake and both CL and WE are low.
The clamp switches are low-Vt PMOS beside plain NMOS, because with the
lines near 1.1 V at ss_cold a plain PMOS switch is barely on and the
NMOS is off. A low-Vt PMOS also shorts BL to BLB, and a low-Vt pair
shorts RBL to RBLB, while the clamp is on. RBL and RBLB are equalised
but not held at CP, because at that level P1 and P2 would conduct into
the conveyor's preset.

The devices of the clamp are listed below.

.. list-table::
   :header-rows: 1

   * - devices
     - size
     - role
   * - XCS
     - 4/0.5 um, gate on VB
     - one load unit
   * - XCSW, XCNF
     - 4/0.15 and 5/0.15 um
     - switches on ENB and EN
   * - XCPA
     - low-Vt PMOS 8/0.35 um, gate on VSS
     - copy of the read pass device
   * - XCRP, XCRN
     - res_high_po_2p85, l = 25.5 um
     - copies of the source resistors
   * - XCP, XCN
     - low-Vt 19/0.35 and 23.5/0.35 um
     - copies of P2 and N2
   * - XTAP, XTBP, XTEQ
     - low-Vt PMOS 4/0.35 um
     - clamp switches and BL to BLB
   * - XTAN, XTBN
     - 2/0.15 um
     - clamp switches
   * - XRQN, XRQP
     - low-Vt 2/0.15 and 2/0.35 um
     - RBL to RBLB

2 Level
-------

The level was checked with a working deck that is not one of the
benches. It uses the cell bench's read of word 0 and holds CL low for
12 ns before it. CP is taken at the end of that time, and BL and BLB
20 ns into the read. The figures below are from that deck on the
schematic on 2026-12-25, with the final circuit, in mV.

.. list-table::
   :header-rows: 1

   * - corner
     - CP
     - BL
     - BLB
     - CP against the mean
     - former clamp against the mean
   * - tt
     - 920.7
     - 952.6
     - 901.3
     - -6.2
     - -124.2
   * - ss_cold
     - 1189.9
     - 1199.4
     - 1162.1
     - 9.1
     - -258.4
   * - ff_hot
     - 663.1
     - 724.9
     - 633.5
     - -16.1
     - -125.0
   * - sf_cold
     - 1180.3
     - 1195.4
     - 1151.0
     - 7.1
     - -219.3
   * - fs_cold
     - 982.3
     - 997.3
     - 954.7
     - 6.4
     - -141.4

The former clamp rested at the top Y of the replica stack in the level
reference, which has neither the resistors nor the conveyor's current
density. Y still sets the cascode bias G of the replica cell and is
otherwise unused.

3 Attempts
----------

Each attempt below was run on the schematic on 2026-12-25. The offset
is from the offset bench at ss_cold with 30 samples.

.. list-table::
   :header-rows: 1

   * - attempt
     - CP against the mean
     - offset mean
     - offset sigma
     - samples above 10 uA
   * - 1: two load units into a copy at 1.18 times the conveyor's size, plain PMOS clamp switches
     - -14.7 to 11.0 mV
     - 3.70 uA
     - 8.00 uA
     - 6
   * - 2: as 1, with low-Vt clamp switches and both equalisers
     - as 1
     - 2.73 uA
     - 6.67 uA
     - 3
   * - 3: as 2, with one load unit into a copy of half that size (kept)
     - -16.1 to 9.1 mV
     - 2.22 uA
     - 4.24 uA
     - 1

In attempt 1 a copy at the conveyor's own size rested between 12 mV
under and 32 mV over the mean, and 10 to 37 mV over it with the pass
device added. The scale of 1.18 brought it to the range given. The
lines still differed by about 40 mV at the CL edge of the offset
bench's test read in the worst samples. The plain PMOS clamp
switches carried about 1 uA there, and RBL and RBLB kept 60 mV of the
previous read. Attempt 2 removed both, and sample 26 went from 30 to
-1.0 uA. Attempt 3 halves the clamp's current, which attempt 2 had
added to every idle interval.

The other figures of attempts 2 and 3 are listed below. The load ratio
is the same for both, because the cell bench holds CL high.

.. list-table::
   :header-rows: 1

   * - figure
     - bench and corner
     - attempt 2
     - attempt 3
   * - reads correct
     - read, sf_cold and ss_cold
     - 32 and 32
     - 32 and 32
   * - largest BL - BLB
     - read, sf_cold
     - 162.3 mV
     - 160.8 mV
   * - largest BL - BLB
     - read, ss_cold
     - 154.9 mV
     - 190.2 mV
   * - load over cell
     - cell, five corners
     - 1.225 to 1.382
     - 1.225 to 1.382
   * - sleep current
     - sleep, ff_hot
     - 38.19 nA
     - 38.51 nA
   * - energy per read
     - energy, tt
     - 2.788 pJ
     - 2.686 pJ
   * - VB start error
     - replica start, ss_cold and sf_cold
     - -11.0 and -16.3 mV
     - -12.3 and -18.1 mV

Attempt 3 is kept for its offset and energy. Its single load unit
brings the lines back more slowly after a write, which raises the first
read after the inverse pattern at ss_cold from 124 to 190 mV.

4 Figures
---------

The final circuit gives the figures below (schematic, 2026-12-25). The
offset is the offset bench at ss_cold with 30 samples, and the bit-line
level is the cell bench's sense level.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - CP against the mean of BL and BLB
     - -6.2 mV
     - 9.1 mV
     - -16.1 mV
     - 7.1 mV
     - 6.4 mV
   * - bit-line level, cell bench
     - 901.1 mV
     - 1162.4 mV
     - 633.1 mV
     - 1151.0 mV
     - 955.2 mV
   * - load over cell
     - 1.359
     - 1.309
     - 1.314
     - 1.225
     - 1.382
   * - reads correct, read bench
     - not run
     - 32
     - not run
     - 32
     - not run
   * - largest BL - BLB, read bench
     - not run
     - 190.2 mV
     - not run
     - 160.8 mV
     - not run
   * - offset mean and sigma
     - not run
     - 2.22 and 4.24 uA
     - not run
     - not run
     - not run

The sleep current at ff_hot is 38.51 nA, and the energy per read at tt
is 2.686 pJ. The former clamp gave 38.14 nA and 2.570 pJ on the same
benches the same day. The clamp's load unit runs in every interval with
CL low, which the energy bench's 10 ns reads make long. The VB start
error of the replica start bench is -12.3 mV at ss_cold and -18.1 mV at
sf_cold, against -14.1 and -20.4 mV in the note on the replica bias on
waking. The conveyor, wake and delay benches were not run.

5 Open
------

The offset is still missed, and it is not set by the clamp level. In
the remaining samples the bench's second bisection step, 15 uA, takes
most of the read side's load current, and the read then comes out 1,
where 10 uA reads 0. On sample 5 of attempt 2, CP lowered by 84 mV left
the 15 uA read unchanged. The main group of samples also sits about
1.5 uA positive.

The largest BL - BLB in the read bench is in the first read after
waking, and the later reads give about 96 mV at sf_cold. That is the
cell current across the degenerated conveyor's input resistance still
decaying at SEN, as in the bit-line degeneration note, not a
common-mode step.
