.. ==============================================================
.. latch_speed.rst   SEN to DOUT too slow at ss_cold
.. ==============================================================

SEN to DOUT at ss_cold
======================

1 Design
--------

The delay row is set mostly by two stages. In the current latch the mirror
copies discharge A and AB from the level left by charge sharing with
the separation devices until the PMOS pair regenerates, and the output
inverter on the falling side then drives OUT up. The output latch is
written through its stacks, and its DOUT driver follows D behind a small
inverter that slows the driver's gate edge. The stage times below are
from `signoff sim` on the schematics at ss_cold on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - before
     - now
   * - latch_resolve (SEN to OUT)
     - 0.75 ns
     - 0.809 ns
     - 0.661 ns
   * - output_latch_write (OUT to DOUT)
     - 0.35 ns
     - 0.357 ns
     - 0.261 ns
   * - delay (SEN to DOUT, 10 uA against the read)
     - 1.5 ns
     - 1.675 ns
     - 1.201 ns

2 First circuit
---------------

With the latch pair widened for offset, SEN to DOUT at ss_cold took
2.3 ns on a read of 0 and 1.2 ns on a read of 1 with the full cell
current, and the weak read of the delay bench did not resolve within the
cycle. The SEN buffer's first stage, a 0.5 um NMOS, took 0.4 ns to pull
down the gate of the wide second stage, the mirror copies at the size of
N1 discharged the wider latch nodes at only the branch currents, and the
write of 0 in the output latch waited for a keeper PMOS. The first stage
was made 1/1 um, the copies twice N1, and the output latch was made to
write both of its nodes, which gave 1.371 ns in the delay bench of the
reference run.

3 Degenerated core
------------------

3.1 Failure
~~~~~~~~~~~

After the degeneration and the lower load ratio the delay bench gave
1.675 ns at ss_cold on the schematics, and the drawn core adds 0.19 ns
to the latch and 0.10 ns to the output latch at ss_cold (see Drawn core
wiring, section 2). The latch and output latch rows both
missed at ss_cold.

3.2 Cause
~~~~~~~~~

In the delay bench the data lines are settled (DL at 0.565 V) and the
copies are saturated. Charge sharing leaves A and AB near 1.2 V, and
they then fall at about 0.5 V/ns, the copy current (twice the sink
current) into about 100 fF. The PMOS pair regenerates only once A is
below about 1.0 V, and A crossed half VDD 0.8 ns after SENI. About half
of that 100 fF was the gates of the 16 um NMOS pair. OUT followed A by
0.26 ns and DOUT followed OUT by 0.41 ns.

The latch bench reads right after a wake, with the data lines still
falling (DL at 0.76 V when SEN rises). The copies are then in triode
with XA and XB near 0.1 V, and the latch decides during charge sharing.
While the DL-DLB difference is still growing, the current through the
copies' channel capacitance differs between the sides and flows through
the degeneration resistors, which leaves XA about 1.7 mV above XB
before SEN, against the read. The separation devices turn this into
a wrong start of the NMOS pair. A lighter latch or a larger copy decides
sooner and so follows that wrong start. A larger copy also loads the data
lines further, so they settle less before SEN.

3.3 Attempts
~~~~~~~~~~~~

Each attempt below was run on 2026-12-25 at ss_cold on the schematics,
with the delay and latch benches as `signoff sim` wrote them and the
changed cells swapped into the netlist. The latch bench applies 10.1 uA
against the read, and the last column gives the reruns of that bench at
12, 13 and 14 uA. A read counts as right when A ends low, AB high and
DOUT high.

.. list-table::
   :header-rows: 1

   * - change from the reference
     - delay
     - latch bench
     - larger applied current
   * - none (reference)
     - 1.675 ns
     - 0.806 ns
     - right at 12 uA, wrong at 14 uA
   * - copies 120/0.35, resistors l = 4.03 um (copy ratio 3)
     - 1.354 ns
     - wrong
     -
   * - NMOS pair 8/0.35
     - 1.381 ns
     - wrong
     -
   * - PMOS pair 4/0.35
     - 1.645 ns
     - 0.841 ns
     - wrong at 13 uA
   * - output inverters 2/0.35 and 1/0.35
     - 1.733 ns
     - 0.865 ns
     -
   * - output inverters 6/0.35 and 1/0.35
     - 1.548 ns
     - 0.732 ns
     - losing output up to 0.31 V
   * - output inverters 8/0.35 and 0.5/0.35
     - 1.489 ns
     - 0.651 ns
     - losing output up to 0.73 V, OUT past VDD/2 on a wrong read
   * - SEN buffer first stage 2 um and 2 um
     - 1.654 ns
     - 0.794 ns
     - right at 13 uA
   * - NMOS pair 8/0.35, XA to XB equaliser 1/0.35
     - 1.347 ns
     - 0.772 ns
     - right at 12 uA, wrong at 13 uA
   * - NMOS pair 10/0.35, equaliser 1/0.35
     - 1.415 ns
     - 0.758 ns
     - right at 13 uA, wrong at 14 uA
   * - NMOS pair 10/0.35, equaliser 2/0.15
     - 1.403 ns
     - 0.730 ns
     - right at 13 uA
   * - as above with copies 100/0.35, resistors l = 5.05 um
     - 1.273 ns
     - wrong
     -
   * - NMOS pair 12/0.35, equaliser 2/0.15, copies 90/0.35, l = 5.75 um
     - 1.378 ns
     - 0.849 ns
     - wrong at 12 uA
   * - DOUT driver 4/1.5, DX inverter 1.4/0.6 (output latch only)
     - 1.615 ns
     -
     - output latch write 0.260 ns
   * - final sizes of section 3.4 with the NMOS pair at 8/0.35 and the
       first SEN stage at 1 um
     - 1.172 ns
     - 0.698 ns
     - right at 13 uA
   * - final sizes of section 3.4
     - 1.201 ns
     - 0.661 ns
     - right at 13 uA

The copy ratio stays at 2, because every larger copy tried (2.25, 2.5
and 3) made the latch bench read wrong, even with the equaliser. The
output inverters stay close to the old trip point for the same bench,
where A and AB both dip to about 0.8 V before the latch decides.

3.4 Sizes
~~~~~~~~~

The devices changed are listed in the table below. Matched devices stay
separate instances, and the copies and their resistors are unchanged.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - kind
     - before
     - now
   * - current latch
     - xs1p
     - pfet_01v8
     - 1/0.25
     - 2/0.25
   * - current latch
     - xs1n
     - nfet_01v8
     - 1/0.15
     - 2/0.15
   * - current latch
     - xeqx (XA to XB, gate SENB)
     - nfet_01v8_lvt
     - none
     - 2/0.15
   * - current latch
     - xna, xnb
     - nfet_01v8_lvt
     - 16/0.35
     - 10/0.35
   * - current latch
     - xoap, xobp
     - pfet_01v8_lvt
     - 4/0.35
     - 6/0.35
   * - current latch
     - xoan, xobn
     - nfet_01v8_lvt
     - 2/0.35
     - 2/0.15
   * - output latch
     - xon, xobn
     - nfet_01v8
     - 1/0.15
     - 2/0.15
   * - output latch
     - xbp
     - pfet_01v8
     - 1/0.25
     - 1.2/0.25
   * - output latch
     - xbn
     - nfet_01v8
     - 0.42/0.15
     - 0.6/0.15
   * - output latch
     - xdp
     - pfet_01v8
     - 6/0.25
     - 4/0.25
   * - output latch
     - xdn
     - nfet_01v8
     - 2/0.15
     - 1.5/0.15

The equaliser holds XA and XB together while SEN is low and turns off
with SENB, one stage before SENI rises. The DX inverter's PMOS was tried
at 1.4 um, which gave a write of 0.248 ns but let DOUT rise 0.136 V
above VDD in the read bench. At 1.2 um the excursion is 0.130 V against
0.116 V before.

3.5 Results
~~~~~~~~~~~

The figures below are from `signoff sim` on the schematics on
2026-12-25 with the sizes of section 3.4. The earlier figures of the
read, sleep and energy benches come from the same netlists with the
earlier cells swapped in, and the earlier offset is that of the
reference run.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - before
     - now
   * - delay
     - ss_cold
     - 1.675 ns
     - 1.201 ns
   * - delay
     - sf_cold
     -
     - 0.916 ns
   * - delay
     - tt
     -
     - 0.714 ns
   * - delay
     - ff_hot
     -
     - 0.666 ns
   * - offset, 30 samples, sigma
     - ss_cold
     - 1.21 uA
     - 1.10 uA
   * - offset, 30 samples, mean
     - ss_cold
     - -0.03 uA
     - -0.20 uA
   * - energy a read
     - tt
     - 2.440 pJ
     - 2.432 pJ
   * - read, correct of 32
     - ss_cold
     - 32
     - 32
   * - read, largest DOUT excursion past a rail
     - ss_cold
     - 0.116 V
     - 0.130 V
   * - sleep current
     - ff_hot
     - 36.75 nA
     - 36.95 nA

The sleep figure was taken with the DX inverter's PMOS at 1.4 um. The
offset shares at ss_cold, from the sensitivity script on the new sizes,
are given in the table below against those in Read path budgets, closed,
section 4. The latch pair's two shares add to 0.30 uA, its budget, and
the separation devices stand 0.03 uA above theirs, while the total of
all shares fell.

.. list-table::
   :header-rows: 1

   * - pair
     - share, before
     - share, now
     - budget
   * - mirror copies, 80/0.35
     - 0.32 uA
     - 0.30 uA
     - 0.7 uA
   * - separation devices, 8/0.35
     - 0.38 uA
     - 0.43 uA
     - 0.4 uA
   * - latch NMOS pair
     - 0.21 uA (16/0.35)
     - 0.27 uA (10/0.35)
     - 0.3 uA with the PMOS pair
   * - latch PMOS pair, 8/0.35
     - 0.16 uA
     - 0.14 uA
     - with the NMOS pair
   * - all pairs, root sum of squares
     - 1.11 uA
     - 1.06 uA
     - 1.45 uA

3.6 Open items
~~~~~~~~~~~~~~

The drawn core is not updated yet. With the wiring of the present layout
added to these schematic figures, the latch row would come to about
0.85 ns and the delay row to 1.5 to 1.7 ns at ss_cold, so both still
depend on the tighter layout and on the smaller A, AB and SENI nets of
the new sizes. The delay of a read right after a wake is bounded by the
data lines' settling rather than by the latch, and a faster latch there
needs the data lines settled at SEN.
