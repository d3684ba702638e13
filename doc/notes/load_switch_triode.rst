.. ==============================================================
.. load_switch_triode.rst   Loads in triode at sf_cold
.. ==============================================================

Bit-line loads in triode at sf_cold
===================================

Failure
-------

The read bench at sf_cold read 24 of 32 words with BL - BLB at 175 mV.
The conveyor bench showed both loads 15 to 18 mV into triode and the
read-side branch current near zero, so the load gave no more than the
cell current.

Cause
-----

The load switches had been lengthened to L = 0.5 um for leakage, which
added to the drop between VDDA and the bit line at the slow-PMOS corner.

Fix
---

The load switches are back at 8/0.15 um. They are off in sleep in series
with loads whose gate is at VSS behind an open bias header, so two off
devices stand in the path. Conveyor bench at sf_cold, 2026-12-25: both
loads above 180 mV of margin.
