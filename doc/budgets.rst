.. ==============================================================
.. budgets.rst   Budgets of the plan, closed again from simulation
.. ==============================================================

=========================
Read path budgets, closed
=========================

1 Basis
=======

The plan's budgets were estimates from the kit's e-test tables. They are
closed again here from the gm/ID tables in ``doc/gmid/`` (made by
``scripts/gmid.py``) and from the schematic run of ``signoff run
signoff/readpath.toml`` on 2026-12-25, called the reference run below.
A budget that does not close says so in its last column.

2 Headroom at 1.62 V, -40 C
===========================

The read current path is VDDA, bit-line load, load switch, read pass
device, P1 (well on its source in that run, on VDD since), N1 and its
foot. The gm/ID tables give the gate voltages at gm/ID = 20, and the conveyor bench of the reference
run gives the bit-line level and each device's margin to saturation at
the read operating point.

.. list-table::
   :header-rows: 1

   * - quantity
     - ss_cold
     - sf_cold
     - source
   * - N1, V_GS at gm/ID = 20
     - 0.657 V
     - 0.587 V
     - gm/ID table, nfet_01v8_lvt L = 0.35
   * - P1, V_SG at gm/ID = 20, no body effect
     - 0.430 V
     - 0.490 V
     - gm/ID table, pfet_01v8_lvt L = 0.35
   * - bit-line level while reading
     - 1.103 V
     - 1.083 V
     - cell bench, ``sense_level_mv``
   * - left for load and switch (VDDA less bit line)
     - 0.517 V
     - 0.537 V
     -
   * - load margin to saturation, worse side
     - 179 mV
     - 171 mV
     - conveyor bench, degenerated
   * - P1, P2 margin to saturation, worse
     - 458 mV
     - 495 mV
     - conveyor bench, degenerated
   * - N1, N2 margin to saturation, worse
     - 513 mV
     - 446 mV
     - conveyor bench, degenerated

The headroom budget closes at both corners. The margins are those of
the conveyor with its source resistors (section 4.2), which take about
55 mV each from N1's and P1's side of the stack at ss_cold. The least
margin at any corner is P1's 16 mV at ff_hot, where the loads run at 2.7
times the cell current.

3 Cell and bias currents
========================

The cell's access devices are 0.42/2.4 um, and the loads are three
4/0.5 um units a side against one diode unit on a replica stack whose
access device is 0.42/4.0 um. The cell bench of the reference run gives
the figures below, with the bit lines held at the level that the read
path sets.

.. list-table::
   :header-rows: 1

   * - corner
     - cell read current
     - load current
     - load over cell
     - leakage of 15 cells
   * - tt
     - 20.4 uA
     - 41.5 uA
     - 2.03
     - 0.015 nA
   * - ss_cold
     - 17.6 uA
     - 27.4 uA
     - 1.55
     - 0.018 nA
   * - ff_hot
     - 20.5 uA
     - 55.4 uA
     - 2.71
     - 0.049 nA
   * - sf_cold
     - 23.1 uA
     - 31.7 uA
     - 1.37
     - 0.017 nA
   * - fs_cold
     - 18.8 uA
     - 33.4 uA
     - 1.77
     - 0.015 nA

The cell budget closes: the read current stays between 15 and 60 uA. The
bias budget closes against the project's bound of 1.2 times the cell at
every corner, but not against the plan's 1.5 at sf_cold, and the spread
from 1.37 to 2.71 is twice what a tracking replica would give. The
replica's drain sits at VB, which rises with the supply, while the bit
line is set by the conveyor's gate voltages.

The replica was then rebuilt so that it follows the cell over supply.
A replica cell of two of the cell's access devices in series draws half
the cell current from a low-Vt PMOS diode, and an lvt NMOS cascode holds
its drain at the level of a replica of the conveyor's P2 and N2 stack,
which also sets the bit-line clamp. At 1.62 V the cascode runs out of
headroom and the drain sits about 0.4 V below the bit line. The sensed
current is mirrored through an NMOS pair into the VB diode, whose drain
is held near the loads' drain voltage. The cell bench (schematic,
2026-12-25) gives the figures below.

.. list-table::
   :header-rows: 1

   * - corner
     - cell read current
     - load current
     - load over cell
     - bit-line level
   * - tt
     - 19.8 uA
     - 28.0 uA
     - 1.41
     - 0.804 V
   * - ss_cold
     - 17.6 uA
     - 23.4 uA
     - 1.33
     - 1.070 V
   * - ff_hot
     - 17.3 uA
     - 24.9 uA
     - 1.44
     - 0.559 V
   * - sf_cold
     - 23.0 uA
     - 28.6 uA
     - 1.24
     - 1.058 V
   * - fs_cold
     - 18.7 uA
     - 26.3 uA
     - 1.40
     - 0.861 V

The ratio holds between 1.2 and 1.5 at every corner, with about 0.04 of
margin at sf_cold and 0.06 at ff_hot. At ff_hot the lower load current
lowers the bit line to 0.56 V, where the cell's access device is in
triode, so the cell current falls to 17.3 uA there. The replica branches
draw about 24 uA at tt for the whole read (reference 3.3 uA, replica
cell 9.0 uA, mirror 2.3 uA, VB diode 9.0 uA), and the clamp about 3 uA
while CL is low.

On waking, four more replica units at the same current density run from
SLEEP falling to the first CL edge, so that VB settles by that edge. The
replica start bench gives VB 14.1 mV below its settled value at the first
CL edge at ss_cold and 20.4 mV at sf_cold, against 4 mV, and within 3 mV
by the SEN edge (``doc/notes/replica_start.rst``). The wake bench gives a
step of 4.41 mV (ss_cold) and 9.76 mV (sf_cold) between a wait of 0 and
a wait of 7, against 4 mV. Both rows stay open. The sleep bench gives
38.1 nA at ff_hot. The half-cell replica raises the energy bench at tt
from 2.42 to 2.55 pJ, and the swing of VB after the handover raises the
read bench's bit-line difference at sf_cold from 114 to 204 mV in the
first read after waking.

4 Offset
========

4.1 Budget
----------

The offset is held to a sigma of 1.5 uA at every corner, so that the
mean plus six sigma stays within the 10 uA that the delay bench applies
against the read. Each matched pair has its own share of that sigma,
given below in microamperes at each corner. The shares add in
quadrature to 1.45 uA. A resistor that degenerates a pair counts in that
pair's share.

.. list-table::
   :header-rows: 1

   * - pair
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - N1, N2
     - 1.0 uA
     - 1.0 uA
     - 1.0 uA
     - 1.0 uA
     - 1.0 uA
   * - mirror copies
     - 0.7 uA
     - 0.7 uA
     - 0.7 uA
     - 0.7 uA
     - 0.7 uA
   * - bit-line loads
     - 0.6 uA
     - 0.6 uA
     - 0.6 uA
     - 0.6 uA
     - 0.6 uA
   * - separation devices
     - 0.4 uA
     - 0.4 uA
     - 0.4 uA
     - 0.4 uA
     - 0.4 uA
   * - latch cross-coupled pair
     - 0.3 uA
     - 0.3 uA
     - 0.3 uA
     - 0.3 uA
     - 0.3 uA
   * - total, root sum of squares
     - 1.45 uA
     - 1.45 uA
     - 1.45 uA
     - 1.45 uA
     - 1.45 uA

Every share scales with the bias current in weak inversion, and the bias
follows the load current, which is 1.37 to 2.71 times the cell current
over the corners. The pairs are therefore sized at sf_cold and ss_cold,
where that ratio is nearest the replica's final 1.35, and tt and ff_hot
are expected to come within budget once the replica tracks the cell.
The mean offset is held within 1 uA either way.

4.2 Degeneration
----------------

The pairs stay at L = 0.35 um and at the first circuit's areas, near
weak inversion, where a pair's share grows with its own current. Their
shares are cut by matched source degeneration with the kit's 300 ohm/sq
poly (res_high_po), which lowers each device's effective gm to
gm / (1 + gm R) without adding gate charge at the data lines. Doubling
the areas instead had made sigma worse (3.7 uA at ss_cold), because the
extra gate charge was still settling when SEN rose.

.. list-table::
   :header-rows: 1

   * - devices
     - size
     - degeneration
     - resistance at ss_cold
   * - N1, N2
     - 40/0.35
     - res_high_po_2p85, l = 14.5 um
     - 2.04 kohm
   * - P1, P2
     - 32/0.35
     - res_high_po_2p85, l = 14.5 um
     - 2.04 kohm
   * - mirror copies
     - 80/0.35
     - res_high_po_2p85, l = 6.65 um
     - 1.02 kohm
   * - separation devices
     - 8/0.35
     - none
     -

The copies carry twice the current of N1 through half its resistance, so
gm R is the same on both and the mirror ratio holds. The same resistance
on P1 and P2 keeps the conveyor's input resistance at balance where it
was without degeneration (section 4.5). P1 and P2 were narrowed from 64
to 32 um, which raises V_SG and gives back the margin of P1 to
saturation at ff_hot that the drop across the resistors took. The
2.85 um wide resistor is used because the kit's head resistance has a
mismatch of 6.3 % over the square root of the width, which at 0.35 um
would be as large as the pair's own threshold mismatch.

The separation devices' share is dynamic. The device with the lower
threshold turns on first as SENI rises and takes its latch node down
earlier, so its share falls with the SENI edge rate rather than with
the copies' degeneration. The SENI driver (pfet_01v8 at L = 0.25 um) was
widened from 4 to 7 um for that reason. Widening the separation devices
instead, to 20 um, gave a delay of 1.81 ns at ss_cold, because of the
added load on SENI.

4.3 Shares
----------

``make sensitivity`` runs ``scripts/sensitivity.py`` at ss_cold and
sf_cold. It takes the offset bench's netlist as signoff writes it at the
corner, turns the kit's mismatch switch off, and searches the offset
with a 5 mV threshold step on one side of one pair, either way, for each
pair in turn. The slope times the kit's sigma of the pair's threshold
difference, sqrt(2) A_Vt / sqrt(WL) with A_Vt from the kit's model
parameters, is the pair's share. Resistor pairs are stepped by 2 % of
their body, and scaled by the kit's body and head mismatch. The run
below was made on 2026-12-25 on the schematics, at a load current of
1.55 times the cell at ss_cold and 1.37 times at sf_cold.

.. list-table::
   :header-rows: 1

   * - pair
     - sigma of dVt or dR
     - share, ss_cold
     - share, sf_cold
     - budget
   * - N1, N2, 40/0.35
     - 2.06 mV
     - 0.47 uA
     - 0.54 uA
     - 1.0 uA
   * - N1, N2 resistors
     - 11.0 ohm
     - 0.07 uA
     - 0.08 uA
     - with N1, N2
   * - mirror copies, 80/0.35
     - 1.46 mV
     - 0.32 uA
     - 0.37 uA
     - 0.7 uA
   * - mirror copy resistors
     - 9.1 ohm
     - 0.04 uA
     - 0.06 uA
     - with the copies
   * - loads, 3 x 4/0.5 a side
     - 3.38 mV
     - 0.80 uA
     - 0.94 uA
     - 0.6 uA
   * - separation, 8/0.35
     - 4.61 mV
     - 0.38 uA
     - 0.38 uA
     - 0.4 uA
   * - latch NMOS, 16/0.35
     - 3.26 mV
     - 0.21 uA
     - 0.20 uA
     - 0.3 uA with the PMOS
   * - latch PMOS, 8/0.35
     - 9.20 mV
     - 0.16 uA
     - 0.20 uA
     -
   * - P1, P2, 32/0.35
     - 4.60 mV
     - 0.19 uA
     - 0.17 uA
     -
   * - P1, P2 resistors
     - 11.0 ohm
     - 0.02 uA
     - 0.02 uA
     -
   * - read pass devices, 24/0.35
     - 5.31 mV
     - 0.10 uA
     - 0.09 uA
     -
   * - root sum of squares
     -
     - 1.11 uA
     - 1.26 uA
     - 1.45 uA

The loads are the one pair over budget. Their share is the loads' own
gm times their threshold mismatch and enters at the bit line as a
current, so no change in the conveyor or the latch reduces it. It
follows the load current and the loads' gm/ID, both set in the column
select. The other pairs are within their shares at both corners, and the
shares of P1 and P2 and of the pass devices, near zero before, are now
about 0.1 to 0.2 uA each, as the degeneration raises the conveyor's
input resistance.

4.4 Offset at each corner
-------------------------

The offset bench's figures at 30 samples are below, from one run of
``signoff sim signoff/readpath.toml offset --schematic --samples 30``
at the five corners on 2026-12-25. The run took 13.9 minutes on two
cores, 11 s a sample, as before the change.

.. list-table::
   :header-rows: 1

   * - corner
     - load over cell
     - mean
     - sigma
     - first circuit, sigma
   * - tt
     - 2.03
     - -0.19 uA
     - 1.68 uA
     - 3.12 uA
   * - ss_cold
     - 1.55
     - -0.03 uA
     - 1.21 uA
     - 2.49 uA
   * - ff_hot
     - 2.71
     - -0.21 uA
     - 1.95 uA
     - 3.35 uA
   * - sf_cold
     - 1.37
     - -0.26 uA
     - 1.36 uA
     -
   * - fs_cold
     - 1.77
     - 0.51 uA
     - 1.63 uA
     -

The mean is within 1 uA at every corner. The sigma is within 1.5 uA at
ss_cold and sf_cold, where the load current is near the replica's final
1.35 times the cell, and above it at tt, ff_hot and fs_cold, where the
load current is 1.8 to 2.7 times the cell. A trial with the replica
diode widened in a copy of the column select, outside the project's
netlists, so that the load current was 1.36 times the cell at tt and
1.35 times at ff_hot, gave a sigma of 1.31 uA at tt and 1.23 uA at
ff_hot, with means of -0.14 and -0.09 uA (30 samples each, 2026-12-25).

4.5 Conveyor and delay
----------------------

The conveyor bench gives the input resistance at the read point, at
balance with no word selected, and each device's margin to saturation.
The figures below are from one run at the five corners on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - corner
     - rin, read point
     - rin, balance
     - P1 margin
     - load margin
   * - tt
     - 2705 ohm
     - 2096 ohm
     - 230 mV
     - 444 mV
   * - ss_cold
     - 3235 ohm
     - 1906 ohm
     - 458 mV
     - 179 mV
   * - ff_hot
     - 3118 ohm
     - 2574 ohm
     - 16 mV
     - 694 mV
   * - sf_cold
     - 3264 ohm
     - 1650 ohm
     - 495 mV
     - 171 mV
   * - fs_cold
     - 3131 ohm
     - 2236 ohm
     - 212 mV
     - 323 mV

The delay bench, with 10 uA applied against the read, gives SEN to DOUT
of 1.435 ns at ss_cold against 1.5 ns (1.371 ns for the first circuit),
and 1.083, 0.771 and 0.600 ns at sf_cold, tt and ff_hot. The energy
bench gives 2.420 pJ a read at tt, against 2.424 pJ for the first
circuit run on the same day.

The degeneration slows the settling of the data lines, and with them of
the bit lines, after CL. The read bench's largest BL - BLB while sensing
rose from 53.6 to 145.4 mV at ss_cold, in the first read after waking,
as the note "Bit-line difference doubled by degeneration" describes.

4.6 Noise
---------

``make noise`` runs ``benches/noise.sp`` through ``scripts/noise.py``
at ss_cold. The deck holds the read point in DC (word 0 selected, CL
high, SEN low), takes the noise of DL against DLB, which drives the
mirror copies, and refers it to a current source at BL. The
input-referred noise current is the integrated output noise divided by
the low-frequency gain, so the conveyor's own bandwidth limits it. The
copies carry no current while SEN is low, so their noise and that of
their resistors is added from N1's operating point over the same noise
bandwidth. ngspice has no periodic noise analysis, so the figures below
are an estimate.

.. list-table::
   :header-rows: 1

   * - quantity
     - ss_cold, nominal
   * - gain from BL to DL - DLB
     - 3.87 kohm
   * - noise bandwidth
     - 180 MHz
   * - conveyor, loads, pass devices and cells
     - 81 nA rms
   * - of which the conveyor's four poly resistors
     - 43 nA rms
   * - mirror copies and their resistors
     - 26 nA rms
   * - total, referred to BL
     - 85 nA rms

The poly resistors make thermal noise in ngspice (about a quarter of the
conveyor's noise power), so their noise is counted. The total is below
a tenth of the offset's sigma.

5 Wake, sleep and energy
========================

The reference run gives the wake, sleep and energy figures below.

.. list-table::
   :header-rows: 1

   * - quantity
     - corner
     - figure
     - budget or limit
   * - smallest passing wait
     - every corner
     - 0 cycles
     - 0 or 1
   * - SLEEP falling to DOUT, at that wait
     - ss_cold (worst)
     - 6.06 ns
     - 10 ns
   * - read-path current in sleep, array excluded
     - ff_hot
     - 0.76 nA
     - 50 nA
   * - energy a read at 100 MHz, VDDA share
     - tt
     - 1.38 pJ
     - 0.91 pJ in the plan
   * - energy a read at 100 MHz, VDD share
     - tt
     - 1.04 pJ
     - 0.60 pJ in the plan
   * - energy a read at 100 MHz
     - tt
     - 2.42 pJ
     - 2.0 pJ

The wake and sleep budgets close with wide margins. The energy budget
does not close. From the load current of the cell bench, the loads take
about 0.75 pJ of the VDDA share in their 5 ns, and the replica, which
runs for the whole 10 ns, about 0.25 pJ; the rest, about 0.4 pJ, is the
swing of the pass-device gates and the recharge of the bit lines. On VDD
the current latch with its doubled mirror copies and the SEN buffer take
most of the 1.04 pJ.

6 Delay by stage
================

The delay bench prints its stage times beside the delay. The figures
below are the read of 0 at ss_cold with 10 uA applied, on the extracted
core, from the final run of ``.ci/run`` on a clean clone (2026-12-25,
commit 4fed8d3), against the plan's budgets. The output latch now
writes D, DB and DOUT from the same stacks, so its stage runs from OUT
to DOUT; OUT to the first crossing of D or DB took 0.144 ns in the same
read.

.. list-table::
   :header-rows: 1

   * - stage
     - budget
     - figure
   * - SEN to SENI
     - 0.15 ns
     - 0.197 ns
   * - SENI to the falling latch node
     - 0.75 ns
     - 0.618 ns
   * - latch node to OUT
     - 0.35 ns (with the next stage)
     - 0.174 ns
   * - OUT to DOUT
     -
     - 0.101 ns
   * - margin
     - 0.25 ns
     - 0.411 ns
   * - SEN to DOUT
     - 1.50 ns
     - 1.089 ns

Only the SEN buffer misses its line, by 47 ps, which the latch and the
output path more than return. The core's own rows on the latch
(``latch_resolve``, 0.624 ns at ss_cold against 0.75 ns) and on the path
from the latch node to DOUT (``latch_to_dout``, 0.320 ns against
0.35 ns) come from the same run.

7 Energy by block
=================

The energy bench splits a read at tt into the blocks' shares through
0 V sources in a copy of the top (``benches/readpath_metered.spice``,
typed out by ``scripts/metered_top.py``), and takes the loads' share from
their own device currents. The figures below come from the final run of
``.ci/run`` named in section 6, against the plan's budgets.

.. list-table::
   :header-rows: 1

   * - block
     - budget
     - figure
   * - column select: loads and their switches
     - 0.50 pJ
     - 0.591 pJ
   * - bias (replica and wake boost)
     - 0.05 pJ
     - 0.435 pJ
   * - column select: control (CLB driver, gates, sleep pull-ups)
     - 0.10 pJ
     - 0.113 pJ
   * - clamp with its enable and the recovery stacks
     - 0.08 pJ
     - 0.227 pJ
   * - conveyor
     - 0.05 pJ
     - 0.095 pJ
   * - current latch, on VDD and through the header
     - 0.70 pJ
     - 0.914 pJ (0.325 and 0.590)
   * - output latch
     - 0.12 pJ
     - 0.199 pJ
   * - input pins
     - 0.28 pJ
     - 0.358 pJ
   * - column, header and write driver
     -
     - under 0.001 pJ
   * - energy a read
     - 1.88 pJ (limit 2.0 pJ)
     - 2.933 pJ

The shares add up to 2.932 pJ; the rest is the bench's own DOUT load on
VDD. Every block but the control is over its line. The bias keeper of
the note on the bias keeper took the bias to 0.07 pJ but broke the
settling of VB after waking and was not adopted. The clamp's share is
mostly the swing of its enable and its switch gates, which it pays in
every read; narrowing the switches saved 0.03 pJ but left the first read
after a write 14 mV worse and was not kept. The energy row stays open.

In sleep the read path draws 4.7 nA at ff_hot in the same run, 2.7 nA of
it from VDDA, against the plan's 40 nA total and 5 nA for the column
select and conveyor.
