.. ==============================================================
.. delay_chain.rst   SEN to DOUT chain brought within its row
.. ==============================================================

Delay chain at ss_cold
======================

1 Failure
---------

The delay bench at ss_cold on the extracted core gave 1.920 ns against
the 1.5 ns row, for the read of 0 with 12.7 uA drawn from BLB. The
stages were SEN to SENI 0.234 ns (budget 0.15 ns), SENI to the falling
latch node 1.023 ns (budget 0.75 ns) and the latch node to DOUT
0.634 ns (budget 0.35 ns). The DOUT driver alone took 0.33 ns, as two
inverters behind D.

2 Sizing from the budgets
-------------------------

The latch stage fits t = Q / (2 (k I_cell - X)). At k = 1.31,
I_cell = 17.7 uA and X = 12.7 uA the copies discharge the winning node
at about 21 uA, so 0.75 ns allows about 16 fC against the 21 fC
extracted. The waveforms show that most of that time is regeneration
from a difference of a few millivolts, with a time constant of about
0.13 ns on the schematic, so the pair's gain and the kick of the
precharge devices matter as much as the charge itself.

After the latch the budget of 0.35 ns cannot hold three inverter
stages and a write at ss_cold, because each stage took 0.1 to 0.2 ns.
DOUT must therefore be written by the stacks themselves, which leaves
the output inverter (about 0.2 ns) and one stack (about 0.1 ns).

SENI carries about 70 fF. To bring its rise from 0.23 to about
0.15 ns, the drive of the last stage must grow by about half, so xs2p
goes from 7 to 10 um and the first stage from 2 to 3 um.

3 Changes
---------

The devices changed are listed in the table below. The NMOS stacks and
the pull-up stacks are enabled by SEN and SENB as before, and every PMOS
that can be off in sleep is still at L = 0.25 um or behind one that is.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - before
     - now
   * - current latch
     - xs1p, xs1n (SEN buffer, first stage)
     - 2/0.25, 2/0.15
     - 3/0.25, 3/0.15
   * - current latch
     - xs2p, xs2n (SEN buffer, last stage)
     - 7/0.25, 2/0.15
     - 10/0.25, 3/0.15
   * - current latch
     - xna, xnb (cross-coupled NMOS)
     - 10/0.35
     - 8/0.35
   * - current latch
     - xpa, xpb (cross-coupled PMOS)
     - 8/0.35
     - 12/0.35
   * - current latch
     - xra, xrb, xeq (precharge and equaliser)
     - 1/0.35
     - 0.42/0.35
   * - current latch
     - xoap, xobp (output inverters, PMOS)
     - 6/0.35
     - 7.5/0.35
   * - current latch
     - xoan, xobn (output inverters, NMOS)
     - 2/0.15
     - 1/0.15
   * - output latch
     - xbp, xbn, xdp, xdn (DX inverter and DOUT driver)
     - 1.2/0.25, 0.6/0.15, 4/0.25, 1.5/0.15
     - removed
   * - output latch
     - xw2a, xw2b (DOUT write-0 stack)
     - none
     - 3/0.15, 3/0.15
   * - output latch
     - xu2a, xu2b (DOUT write-1 stack)
     - none
     - 6/0.15, 6/0.25
   * - output latch
     - xh3p, xh3n (inverter holding DOUT from DB)
     - none
     - 1/0.25, 0.5/0.15
   * - output latch
     - xw0a, xw0b (D write-0 stack)
     - 3/0.15
     - 1/0.15
   * - output latch
     - xu1a, xu1b (D write-1 stack)
     - 6/0.15, 6/0.25
     - 1.5/0.15, 1.5/0.25
   * - output latch
     - xu0a, xu0b (DB write-1 stack)
     - 6/0.15, 6/0.25
     - 3/0.15, 3/0.25
   * - output latch
     - xobn (OBN inverter, NMOS)
     - 2/0.15
     - 1/0.15

D and DB remain the storage nodes, so the benches that preset them are
unchanged. DOUT is a third node of the latch, written through its own
stacks at the same time as D and held through sleep by an inverter from
DB. Its largest move the wrong way in the read bench is 0.107 V at
ss_cold and 0.132 V at tt, against 10% of VDD.

4 Results
---------

The figures below are from ``signoff sim`` on the extracted core on
2026-12-25. The stage times of the delay bench come from a copy of the
bench that saves the inner nodes, and that copy runs about 30 ps faster
than the bench itself.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - before
     - now
   * - delay (SEN to DOUT)
     - ss_cold
     - 1.920 ns
     - 1.425 ns
   * - SEN to SENI
     - ss_cold
     - 0.234 ns
     - 0.195 ns
   * - SENI to the falling latch node
     - ss_cold
     - 1.023 ns
     - 0.932 ns
   * - latch node to DOUT
     - ss_cold
     - 0.634 ns
     - 0.28 ns
   * - latch_resolve (12.7 uA, read of 1 after waking)
     - ss_cold
     - 0.934 ns at 10.1 uA
     - 0.784 ns
   * - latch_to_dout
     - ss_cold
     - 
     - 0.343 ns
   * - output_latch_write
     - ss_cold
     - 0.344 ns
     - 0.103 ns
   * - offset sigma, 30 samples
     - tt
     - 1.194 uA
     - 1.346 uA
   * - current latch energy a read (VDD and VVDD)
     - tt
     - 0.86 pJ
     - 0.91 pJ
   * - output latch energy a read
     - tt
     - 0.22 pJ
     - 0.20 pJ
   * - energy a read, whole path
     - tt
     - 2.89 pJ
     - 2.94 pJ
   * - sleep current
     - ff_hot
     - 40.2 nA
     - 40.16 nA
   * - wake, smallest passing wait
     - ss_cold
     - 6.08 ns, wait 0
     - 5.77 ns, wait 0
   * - read, correct of 32
     - tt, ss_cold, ff_hot
     - 32
     - 32
   * - model_agreement
     - ss_cold
     - 
     - 0.02%
   * - delay_bitline_cap
     - ss_cold
     - 5.0%
     - 5.0%

The figures before are those of the same benches on the unchanged cells
in the same tools (the final run of the results table gave an offset
sigma of 1.63 uA). The energies a block are taken with 0 V sources in
the supplies of the current latch (VDD and VVDD) and of the output
latch, in a copy of the top.

5 Attempts
----------

Each attempt below was run on the extracted core at ss_cold for the
delay and at tt with 30 samples for the offset. They show that the
offset sigma rises as the latch gets faster, mostly through the output
inverters' trip point.

.. list-table::
   :header-rows: 1

   * - change from the final sizes
     - delay
     - offset sigma
     - latch_to_dout
   * - none
     - 1.425 ns
     - 1.346 uA
     - 0.343 ns
   * - precharge devices at 1 um
     - 1.558 ns
     - 1.327 uA
     -
   * - precharge at 1 um, output NMOS at 2 um
     - 1.611 ns
     - 1.129 uA
     - 0.356 ns
   * - precharge at 1 um, latch NMOS pair at 10 um
     - 1.595 ns
     - 1.175 uA
     -
   * - output NMOS at 1.5 um
     - 1.456 ns
     - 1.247 uA
     - 0.358 ns
   * - output NMOS at 1.5 um, xon at 3 um, xh3p at 2 um
     - 1.471 ns
     -
     - 0.351 ns
   * - as above with the DOUT pull-up stack at 9 um
     - 1.482 ns
     -
     - 0.350 ns

6 Open items
------------

latch_resolve stays over its row at ss_cold (0.784 ns against 0.75 ns).
Its read comes right after waking, with the data lines still settling,
and the extracted coupling between A and AB (4.5 fF) is worth about 40
ps: on an earlier set of sizes the delay bench ran 43 ps faster with
that coupling moved to ground. Much of it is likely to lie where the
drains of the cross-coupled pair pass between the split heads of the
other node's gates, which makes the layout of the pair the next lever.
The current latch and the output latch are still above their energy
lines (0.70 pJ and 0.12 pJ). The current latch spends 0.05 pJ more than
before, on the wider SEN buffer and PMOS pair, and the output latch 0.02
pJ less without its driver.

7 With the other changes of the read path
-----------------------------------------

After these sizes landed, the read pass devices became transmission
gates (note on the pass devices), the delay bench's offset became the
10 uA that the offset rows allow, and the P wells moved to VDD (note on
the conveyor's read side). The final run of ``.ci/run`` on a clean clone
(2026-12-25, commit 4fed8d3) then gives the figures below, all on the
extracted core.

.. list-table::
   :header-rows: 1

   * - figure
     - corner
     - value
   * - delay (SEN to DOUT)
     - ss_cold
     - 1.089 ns
   * - SEN to SENI, latch, latch node to OUT, OUT to DOUT
     - ss_cold
     - 0.197, 0.618, 0.174, 0.101 ns
   * - latch_resolve (10 uA)
     - ss_cold
     - 0.624 ns, met
   * - latch_to_dout
     - ss_cold
     - 0.320 ns, met
   * - offset sigma, 30 samples
     - tt
     - 1.16 uA
   * - current latch energy a read (VDD and VVDD)
     - tt
     - 0.91 pJ

latch_resolve now meets its row, and the open items of section 6 are
left with the energy lines.
