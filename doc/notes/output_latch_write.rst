.. ==============================================================
.. output_latch_write.rst   Output latch slow or stuck on a write of 0
.. ==============================================================

Output latch write of 0
=======================

Failure
-------

After the DOUT driver was widened, the read bench at tt read 24 of 32
words: every read of 0 that followed a read of 1 left DOUT high. Once
the keepers were strengthened, a write of 0 still took 1 ns longer than a
write of 1 at ss_cold, and a driver on DB kicked DOUT 0.23 V below VSS
through its gate-drain capacitance, which the read rule counts as a move
the wrong way.

Cause
-----

Each write stack pulled only one node low, and the other node rose only
through a weak keeper PMOS into the driver's gate. The kick came from the
sharp edge of the write stack reaching the driver directly.

Fix
---

Each write now drives both nodes, with an NMOS stack on one side and a
PMOS stack (behind a SENB device) on the other. DOUT is driven from D
through a minimum inverter. Delay bench at ss_cold, 2026-12-25: the dip
is 0.10 V and a read of 1 after a read of 0 takes under 1.5 ns.
