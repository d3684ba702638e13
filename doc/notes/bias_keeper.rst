.. ==============================================================
.. bias_keeper.rst   Low-power keeper for VB, a trial not adopted
.. ==============================================================

Bias keeper and wake boost
==========================

The keeper below was designed and run as a replacement of the replica
bias, and was not taken into the product (section 6). The bias block is
still the replica of the note on replica start-up.

1 Design
--------

While awake, a keeper holds VB. Its replica cell is sixteen of the cell's
access devices in series with one pull-down, which draws 1.046 to 1.069
sixteenths of the cell current over the corners at the same drain
voltage. An lvt PMOS sense diode of four 0.84/2 um units carries it, one
unit of the same size copies a quarter of it into an NMOS mirror of
0.5/2 um units, and three halves of that are drawn from a VB diode of
sixteen load units in series. The stack sets VB 17 to 19 mV below one
load unit at the full current over the corners, and the mirror ratio
takes up that mean. VB carries about 1 pF: the gates of the loads and of
the stack, and 0.63 pF of PMOS decoupling to VDDA that holds the kick of
each CL edge to a few millivolts.

On waking, twelve replica units at half the cell current each drive VB
through twelve load-unit diodes. Each unit repeats the former main
replica, so the boost settles where the keeper does. Two latches armed in
sleep end the boost when the CL pulse of the first read falls, and a
wake timer ends it 17 to 31 ns after SLEEP falls in any case, so that a
bench starting awake from an operating point, where a latch may settle
half set, finds the boost off. A 26 fF capacitor from BOOST to VB takes
back most of the charge that the opening boost diodes put on VB.

In sleep the keeper's supply switch, its stack switch and the level
references' feet are off plain-Vt devices at L = 0.5 um, and every
latch device that holds off a supply in sleep is at L = 0.5 um.

2 Figures
---------

The runs below are ``signoff sim`` runs of 2026-12-25 on the extracted
core, with the column, column select and bias from their schematics. The
bias block's own energy was read through a 0 V source in series with its
VDDA in a copy of the energy bench's deck.

.. list-table::
   :header-rows: 1

   * - quantity
     - former replica
     - keeper
     - bench, corner
   * - bias block's energy a read
     - 0.420 pJ
     - 0.066 pJ
     - energy, tt
   * - energy a read
     - 2.895 pJ
     - 2.552 pJ
     - energy, tt
   * - load over cell current
     - 1.22 to 1.38
     - 1.30 to 1.47
     - cell, five corners
   * - sleep current
     - 40.2 nA
     - 39.2 nA
     - sleep, ff_hot
   * - bias block's share of it
     - 1.4 nA
     - under 0.2 nA
     - sleep, ff_hot
   * - offset sigma, 30 samples
     - 1.63 uA
     - 1.45 uA
     - offset, tt
   * - SEN to DOUT
     - 1.920 ns
     - 2.057 ns
     - delay, ss_cold
   * - SLEEP falling to DOUT, wait 0
     - 6.08 ns
     - 6.06 ns (ss_cold), 5.86 ns (sf_cold)
     - wake

The load ratios of the keeper are 1.469 (tt), 1.321 (ss_cold), 1.295
(sf_cold), 1.370 (ff_hot) and 1.422 (fs_cold). The read bench reads 32 of
32 at tt and ss_cold, with the largest bit-line difference at 125 mV and
215 mV.

The replica start bench gives VB on waking from VSS against its value
after 1.5 us. The keeper's VB is one diode node with its decoupling and
the boost is a chain of mirrors without a loop, so VB settles without
ringing. The largest excursion above the settled value is the boost's
overshoot during the first read.

.. list-table::
   :header-rows: 1

   * - quantity
     - ss_cold
     - sf_cold
     - ff_hot
   * - VB at the first CL edge, 2.5 ns after waking
     - -47.8 mV
     - -4.6 mV
     - -144.6 mV
   * - largest error in the first read, to 9.5 ns
     - 46.8 mV
     - 21.4 mV
     - 151.8 mV
   * - VB 10 ns after the handover
     - -13.2 mV
     - -22.7 mV
     - -20.8 mV
   * - largest excursion above the settled value
     - 0.3 mV
     - 16.2 mV
     - 0.0 mV

3 Causes
--------

The former replica drew about 23 uA for the whole read: half the cell
current in its replica cell, a quarter load unit in its level
reference, and the current of one load unit in its VB diode. A diode
that emulates a load unit at a fraction of its current must keep the
unit's width and length to follow it over the corners, and a series
stack does that at the price of speed. Its gate capacitance grows and
its transconductance falls with the length of the stack, so the keeper
settles VB with a time constant of about 0.2 us. Without decoupling, each
CL edge kicked VB by about 18 mV (ss_cold), and the kick outlasted the
read, which moved the cell bench's ratio to 1.07 to 1.61.

The decoupling makes the boost carry 1 pF. The boost's sense node
settles in about 3 ns from VSS, so VB is 48 mV low 2.5 ns after SLEEP
falls at ss_cold and within a few millivolts of its settled value only
after about 8 ns. The boost therefore runs through the first read and
hands over when its CL pulse falls. What is left at the handover, 13 to
23 mV low over the corners, then decays with the keeper's time constant.

The delay bench at ss_cold follows VB in its fourth read: 2.023 ns at
366 mV, 2.058 ns at 374 mV, 2.077 ns at 376 mV and 2.099 ns at 380 mV.
The former replica reached 1.920 ns with VB at 372 mV at SEN, because
VB dipped by 27 mV at each rising CL edge and recovered within about a
nanosecond on its diode, so the loads ran stronger at the start of each
read. A VB held flat and low enough for the same delay would take the
ratio at tt above 1.5.

4 Attempts
----------

Each attempt below was run on 2026-12-25 with the benches named, on
working copies of the deck where the bench is not a project bench.

.. list-table::
   :header-rows: 1

   * - change
     - figure
   * - keeper alone, no decoupling, boost ended at the first rising CL
       edge
     - delay 2.086 ns; ratio 1.16 to 1.40; bias 0.046 pJ
   * - 1 pF of decoupling with the five former boost units
     - VB 174 mV low 2.5 ns after waking (ss_cold)
   * - twelve boost units, handover at the first falling CL edge
     - VB rose 28 to 49 mV at the handover over the corners
   * - boost diodes switched at their sources
     - the boost settled 40 to 50 mV low
   * - capacitor from BOOST to VB (kept)
     - handover step -27 mV (ss_cold) to +4 mV (tt)
   * - wake timer in series with the boost driver
     - VB 108 mV low 2.5 ns after waking (ss_cold); the timer now clears
       the second latch instead
   * - keeper's level reference at a hundredth of a load unit
     - bias 0.058 pJ, but the ratio fell to 1.10 at ff_hot, where the
       replica's drain is low
   * - VB lowered by 8 mV while CL is high, from an inverted CL
     - delay 2.091 ns
   * - 2 kohm between VB and the decoupling
     - delay 2.099 ns
   * - keeper mirror at 4:3 instead of 3:2
     - delay 2.077 ns
   * - NOR of CL and the first latch left toggling with every read
     - 52 nA of sleep current at ff_hot through one PMOS at L = 0.15 um

5 Open on its own
-----------------

The wake assist still runs until the first read ends instead of ending
before CL. It needs either more than 2.5 ns with the decoupling or a
signal from the sequencer one edge before CL, which the sequencer does
not give. The rows replica_start and bias_settled_at_wake stay missed,
and the delay bench at ss_cold is 0.14 ns slower than with the former
replica. The keeper's energy is 0.016 pJ over its line of 0.05 pJ.

6 Not adopted
-------------

The keeper was merged for a trial onto the read path with the
transmission-gate pass devices, the clamp's recovery stacks and the
resized delay chain, and run with ``signoff sim`` on the extracted core
on 2026-12-25. The table below compares it with the replica bias on the
same read path.

.. list-table::
   :header-rows: 1

   * - quantity
     - replica bias
     - keeper
     - bench, corner
   * - SEN to DOUT
     - 1.053 ns
     - 1.096 ns
     - delay, ss_cold
   * - VB at the first CL edge against a wait of 7
     - 3.9 mV (ss_cold), 3.7 mV (sf_cold)
     - 84.8 mV (ss_cold), 38.7 mV (sf_cold)
     - wake
   * - largest bit-line difference
     - 117 mV
     - 99 mV
     - read, ss_cold
   * - load over cell current
     - 1.30 (tt)
     - 1.47 (tt)
     - cell
   * - sleep current
     - 4.7 nA
     - 3.8 nA
     - sleep, ff_hot

The keeper breaks the row on VB's settling after waking, which the
replica bias meets, and leaves the ratio at tt 0.03 from its upper
bound. Its energy bench at tt had not finished after 16 minutes, against
about 2 minutes with the replica, which CI's time cannot carry. The
energy row would still miss with it (about 2.5 pJ). The replica bias
therefore stays, and the bias block's energy line stays open.
