.. ==============================================================
.. latch_speed.rst   SEN to DOUT too slow at ss_cold
.. ==============================================================

SEN to DOUT at ss_cold
======================

Failure
-------

With the latch pair widened for offset, SEN to DOUT at ss_cold took
2.3 ns on a read of 0 and 1.2 ns on a read of 1, with the full cell
current, and the delay bench's weak read did not resolve within the
cycle.

Cause
-----

Three stages were slow. The SEN buffer's first stage, a 0.5 um NMOS,
took 0.4 ns to pull down the gate of a wide second stage. The mirror
copies at the size of N1 discharged the wider latch nodes at only the
branch currents. The output latch's write of 0 waited for a keeper PMOS
(see the note on the output latch write).

Fix
---

The SEN buffer's first stage is 1/1 um, the mirror copies are twice N1,
and the output latch writes both of its nodes. Delay bench of the
reference run, 2026-12-25: 1.371 ns at ss_cold with 10 uA applied
against the read.
