.. ==============================================================
.. clamp_sleep_leakage.rst   Sleep current through the clamp enable
.. ==============================================================

Sleep current through the clamp enable
======================================

Failure
-------

The sleep bench read 40.2 nA at ff_hot, 38.9 nA of it from VDDA, against
the plan's 5 nA share for the column select and the conveyor. The first
circuit had drawn 0.76 nA in all.

Cause
-----

The clamp enable is a NOR of SLEEP, CL and WE, built from three PMOS in
series on VDDA. In sleep only XEN1, gated by SLEEP, is off between VDDA
and the enable's pull-down, and it was a plain PMOS at L = 0.15 um, which
leaks about 48 nA/um at ff_hot. The path was found while the bias block
was split out of the column select, by reading the bias block's own
share of the sleep current (under 2 nA).

Fix
---

XEN1 is drawn at L = 0.5 um. ``signoff sim`` of the sleep bench at
ff_hot on the extracted core (2026-12-25) then gave 4.7 nA, 2.7 nA of it
from VDDA, and the final run of ``.ci/run`` (commit 4fed8d3) the same.
The enable's edge at the end of a read is a little slower; at ss_cold
the read bench's bit-line difference moved from 117.6 to 117.3 mV and
the delay bench from 1.0530 to 1.0526 ns.
