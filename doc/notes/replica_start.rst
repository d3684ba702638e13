.. ==============================================================
.. replica_start.rst   Replica bias and VB on waking
.. ==============================================================

Replica bias on waking
======================

1 Design
--------

The replica cell is two of the cell's access devices in series on a copy
of its pull-down, so it carries half the cell current. An lvt PMOS diode
(8/2 um) senses it, a copy of 1.78/2 um feeds an NMOS mirror of 0.5/0.5 um
units, and four mirror units sink the current of the VB diode, one load
unit. In sleep S and VB are held at VSS and the replica branch is cut by
its PMOS switch on SLEEP.

On waking, a boost of four replica units runs in parallel with the main
one. Each unit repeats every device of the main chain, from the switch on
VDDA to the VB diode, so the units run at the main current density and
the boost adds the current of four more load units to the VB node. A
latch is armed while SLEEP is high and cleared by the first rising edge
of CL, and the boost runs while it is armed and SLEEP is low. At the
handover the unit feet, the mirror output and the VB diode switches open
together with the unit switches, M2 is pulled to VSS, and S2 is left
where it is.

The boost runs only between SLEEP falling and the first CL edge, so it
adds no energy to a read while awake. In sleep every boost path passes an
off plain-Vt device (the unit switches and the diode switches on BOOSTB,
the enable PMOS on SLEEP).

2 Figures
---------

The final circuit gives the figures below (schematic, 2026-12-25). The
replica start bench now raises CL 2.5 ns after SLEEP falls, as in a read
at a wait of 0, so that its settled value is taken after the handover.
Its second figure is VB at the SEN edge one cycle later.

.. list-table::
   :header-rows: 1

   * - quantity
     - ss_cold
     - sf_cold
     - ff_hot
     - bench
   * - VB at the first CL edge, against settled
     - -14.1 mV
     - -20.4 mV
     - -109.3 mV
     - replica start
   * - VB at the SEN edge, against settled
     - -2.8 mV
     - -1.9 mV
     - -38.1 mV
     - replica start
   * - VB at the first CL edge, wait 0 against wait 7
     - 4.41 mV
     - 9.76 mV
     - not run
     - wake
   * - SLEEP falling to DOUT, wait 0
     - 6.21 ns
     - 5.99 ns
     - not run
     - wake

The same runs on the circuit before the boost gave -158.8 mV (ss_cold),
-119.7 mV (sf_cold) and -287.1 mV (ff_hot) with CL held low, and a VB
step of 167.0 mV (ss_cold) and 122.0 mV (sf_cold) on the wake bench. The
load ratio, sleep current and energy are given in the budgets, section 3.

3 Cause
-------

Four parts of the chain were each too slow for 2.5 ns. The sense diode
at 2.5 uA took about 3 ns to settle S, even with an ideal current source
in place of the replica cell. The replica cell of eight access devices
in series has a 19.2 um channel, whose charge took about 20 ns to settle,
and gating its devices with SLEEPB pumped channel charge into the stack
on waking, so that it drew almost no current from 2 to 4 ns after
waking. The mirror node M is charged only by the copy's current. The VB
node carries the gates of seven load units and settled with a time
constant of 1.4 to 2.7 ns from its diode alone.

4 Attempts
----------

The attempts below were run on 2026-12-25, schematic. The start error is
VB 2.5 ns after SLEEP falls against its settled value, from the replica
start bench or its working copy with the same stimulus, and the ratio is
the cell bench's load over cell current.

.. list-table::
   :header-rows: 1

   * - circuit
     - start error, ss_cold
     - start error, sf_cold
     - load over cell
   * - first circuit (VB diode on the replica stack)
     - -50 mV
     -
     - 1.37 to 2.71
   * - eight in series, sense 8/2 um, S floating in sleep
     - -81 mV
     - -235 mV
     - 1.26 to 1.52
   * - eight in series, sense 8/2 um, S to VSS in sleep (before)
     - -158.8 mV
     - -119.7 mV
     - 1.24 to 1.49
   * - eight in series, sense 2/2 um, S to VSS in sleep
     - -2 mV
     - -32 mV
     - 1.17 to 1.50
   * - attempt 1: eight in series, sense 4/1 um, CL low
     - -104.1 mV
     - -62.6 mV
     - not run, VB 15 mV lower at ff_hot
   * - attempt 2: two in series, sense 4/1 um, 0.5/0.5 um mirror, boost
     - -4.3 mV
     - -6.0 mV
     - 1.15 (sf_cold) to 1.54 (ff_hot)
   * - attempt 3: as 2 with sense 8/2 um and 1.78/2 um (kept)
     - -14.1 mV
     - -20.4 mV
     - 1.24 (sf_cold) to 1.44 (ff_hot)

Attempt 1 settled S faster but left the eight-device stack, which then
set VB 50 to 90 mV high between 7 and 12 ns. Attempt 2 settled every
node within about 2 ns, but its shorter sense pair lost the drain match.
The copy's drain sits at M and the diode's at S, which at ff_hot differ
by 0.9 V, so at L = 1 um the ratio rose to 1.54 there, and at L = 1.5 um
to 1.56. The half-cell replica lowers the ratio at the 1.62 V corners by
about 7%, which the copy's 1.78 um width recovers. Attempt 3 keeps the
ratio between 1.24 and 1.44 at every corner, and S with its 8/2 um diode
is the slowest node again (about 50 mV low 2.5 ns after waking at
ss_cold).

5 Open
------

The read bench at sf_cold still reads 32 of 32, but its largest
bit-line difference rises from 113.7 mV to 204.1 mV, and it now comes
from the first read after waking (55 mV before). A working copy of that
deck, cut at 200 ns and saving VB, shows VB 12 mV low at the CL edge and
then swinging from 0.289 V to 0.355 V during the read, against 0.331 V
settled. At the high end the load current falls close to the cell
current, which is only 1.24 times smaller at sf_cold, so the read side
of the conveyor loses its margin. Driving the boost diode switches from
their own inverter made the difference larger (233 mV on the same working
copy). Cutting the boost diodes and the boost mirror with one NMOS gate
pulled VB 16 to 20 mV low at the SEN edge on the replica start deck.
Neither was kept.

The replica start row (4 mV) is still missed at ss_cold and sf_cold, and
the wake row bias_settled_at_wake is missed by 0.4 mV at ss_cold and by
5.8 mV at sf_cold. VB reaches its settled value within 3 mV by the SEN
edge at both corners. The half-cell replica adds about 6.4 uA at tt for
the whole read, which raises the energy bench from 2.42 to 2.55 pJ. A faster S needs a
shorter sense pair with its copy's drain held at S, which the headroom at
1.62 V leaves no room for with a plain cascode.
