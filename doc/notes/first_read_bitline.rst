.. ==============================================================
.. first_read_bitline.rst   Bit-line difference over its row
.. ==============================================================

Bit-line difference over its row
================================

Failure
-------

The read bench's largest BL - BLB was 62 mV at sf_cold, 58 mV at ff_hot
and 54 mV at ss_cold, against 50 mV. Between those peaks the difference
while sensing is 28 to 36 mV at every corner.

Cause
-----

Two transients set the peaks. At ss_cold and sf_cold it is the first
read after waking: RBL and RBLB float while CL is low and follow the
data lines down through P1 and P2, to about 0.6 V after a wake against
about 0.97 V between reads, so the conveyor is still recharging them
when SEN rises. At ff_hot and tt it is the end of the window: the word
line falls on the same clock edge as CL, faster than CL, and the
selected access device's channel charge lands on one bit line just
before CL crosses half supply.

Fix
---

Not fixed. A four times stronger data-line preset, switched off while CL
is high, brought sf_cold to 52 mV but raised the offset sigma by about
10% at every corner and the energy by 0.09 pJ, so it was taken back. The
next steps are to hold RBL and RBLB near their read level while CL is
low, and to let CL fall before the word line.
