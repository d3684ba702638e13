.. ==============================================================
.. pass_device_charge.rst   Read pass devices set the offset and delay
.. ==============================================================

Read pass devices at the CL edge
================================

Failure
-------

With 24 um low-Vt PMOS read pass devices the offset sigma of the
extracted core was 1.50 to 2.01 uA over the corners, against its 1.5 uA
row, and the delay bench read 1.920 ns at ss_cold against 1.5 ns.

Cause
-----

Each pass device turns on at the CL edge and pulls its channel charge,
about 50 fC at 24 um, from its bit line and its read line. Both lines
carry only about 50 fF, so the conveyor starts every read from a
common-mode dip of about 90 mV, and any mismatch between the two devices'
charge is a differential start that the latch reads as offset. The
same charge loads the data lines' first nanosecond, which is when the
latch takes its decision at the applied offset.

Fix
---

The pass devices are low-Vt transmission gates: a PMOS of 8 um on CLB
and an NMOS of 4 um at L = 0.15 um on CL. The PMOS conducts at the cold
corners, where the bit lines sit near 1.2 V, and the NMOS at ff_hot,
where they sit near 0.65 V. The runs below are ``signoff sim`` on the
extracted core, 2026-12-25, all with the clamp's recovery stacks.

.. list-table::
   :header-rows: 1

   * - pass devices
     - delay, ss_cold
     - offset sigma, tt and ss_cold
     - bit-line difference, ss_cold and ff_hot
     - energy, tt
   * - PMOS 24 um (with 12.7 uA applied)
     - 1.920 ns (before the recovery stacks)
     - 1.63 and 2.01 uA
     - 187 and 125 mV (before the recovery stacks)
     - 2.90 pJ
   * - PMOS 12 um
     - 1.699 ns
     - not run
     - 130 and 152 mV
     - not run
   * - PMOS 8 um
     - 1.650 ns
     - 1.21 uA at tt
     - 131 and 163 mV
     - 2.80 pJ
   * - PMOS 8 um and NMOS 4 um
     - 1.643 ns
     - 1.30 and 1.29 uA
     - 124 and 128 mV
     - 2.82 pJ

The transmission gates gave sigma 1.16 to 1.46 uA at the five corners
and a mean within 0.47 uA, so the largest measured mean plus six sigma
is 9.2 uA (fs_cold). The delay bench then applies 10 uA, the most that
the offset rows allow, instead of 12.7 uA. The NMOS gates add about
0.02 pJ of input-pin charge on CL.
