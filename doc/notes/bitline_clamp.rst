.. ==============================================================
.. bitline_clamp.rst   Bit-line difference with the clamp
.. ==============================================================

Bit-line difference with the clamp
==================================

Failure
-------

With the bit lines clamped while CL is low, the read bench at sf_cold
(schematic, 2026-12-25) reads 32 of 32 words but gives a largest
BL - BLB of 110 mV, against 62 mV for the first circuit and 50 mV
allowed. Every read shows 56 mV at SEN rising, and the first read after
the writes of the inverse pattern shows 110 mV.

Cause
-----

The clamp equalises the two lines to within 1 mV at the CL edge, so the
common-mode swing of DR-15 is gone. Three effects remain.

1. RBL and RBLB rest near 0.97 V between reads, below the clamp level,
   so both lines dip by about 60 mV when the pass devices close, and the
   line that carries the cell recovers more slowly. The difference peaks
   at about 84 mV 1 ns after CL rises.
2. With the loads at 1.25 times the cell current instead of 1.37 at this
   corner, the conveyor's devices run at less current, so that peak
   decays more slowly and the input resistance is higher (3992 ohm at
   ss_cold, conveyor bench). At SEN the difference is still 56 mV.
3. After a write, the follower in the clamp has its gate near VDDA at
   1.62 V and brings the written line back only to 0.91 V before the next
   read.

Fix
---

Not fixed. The next steps are to hold RBL and RBLB at the clamp level
while CL is low, with the conveyor's preset set so that P1 and P2 stay
off there, and to keep the clamp on for the first part of CL high. The
end-of-window step from the word line falling ahead of CL sits in the
sequencer's drivers and was not changed.
