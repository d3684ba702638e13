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
device, P1 (well on its source), N1 and its foot. The gm/ID tables give
the gate voltages at gm/ID = 20, and the conveyor bench of the reference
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
     - 260 mV
     - 232 mV
     - conveyor bench
   * - P1, P2 margin to saturation, worse
     - 474 mV
     - 517 mV
     - conveyor bench
   * - N1, N2 margin to saturation, worse
     - 511 mV
     - 445 mV
     - conveyor bench

The headroom budget closes at both corners. Every conveyor device keeps
at least 45 mV of margin at every corner; the least is P1 at ff_hot.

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

Each pair's share was taken from a one-off run at ss_cold on 2026-12-25
that is not one of the project's benches. A 10 mV source in series with
one gate at a time, on nominal models, gave the shift of the offset
search, and a 30-sample run of pairs alone gave the kit's mismatch: of
the same devices for the loads, the mirror copies and the latch NMOS,
scaled by the square root of the area from one that was run for N1 and
the separation devices, and taken from the kit's A_Vt for the latch
PMOS. The shares are the product of the two.

.. list-table::
   :header-rows: 1

   * - pair
     - sensitivity
     - sigma of the pair's dVt
     - share of sigma
   * - N1, N2 (40/0.35)
     - 0.90 uA/mV
     - 2.4 mV
     - 2.1 uA
   * - mirror copies (80/0.35)
     - 0.67 uA/mV
     - 1.7 mV
     - 1.1 uA
   * - loads (3 x 4/0.5 a side)
     - 0.32 uA/mV
     - 2.3 mV
     - 0.7 uA
   * - separation (8/0.35)
     - 0.17 uA/mV
     - 3.6 mV
     - 0.6 uA
   * - latch PMOS (8/0.35)
     - 0.035 uA/mV
     - 9.2 mV
     - 0.3 uA
   * - latch NMOS (16/0.35)
     - 0.11 uA/mV
     - 2.5 mV
     - 0.3 uA
   * - P1, P2, pass devices, load switches, precharge, output inverters
     - below 0.006 uA/mV
     -
     - below 0.1 uA

The quadrature sum is 2.6 uA, against 2.49 uA measured by the offset
bench at ss_cold in the reference run. The offset budget does not close.
The offset bench gives 2.49 to 3.35 uA over the corners, the largest at
ff_hot, where the loads carry 2.7 times the cell current, so the sense
margin is 0.88 against 1.0. N1 against N2 is the largest share. Near weak
inversion at L = 0.35 um a wider N1 raises its own gm/ID, so widening
gains little, and doubling N1 and the mirror copies made the measured
sigma worse, because the data lines then had not settled when SEN rose.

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
