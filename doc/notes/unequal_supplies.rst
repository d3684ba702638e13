.. ==============================================================
.. unequal_supplies.rst   Writes lost with VDDA above VDD
.. ==============================================================

Writes with VDDA above VDD
==========================

Failure
-------

With VDD at 1.62 V and VDDA at 1.98 V, at tt and 27 C with every input
driven from VDD, writes that changed a cell were lost, both in a
pattern written and read back and in a single write while awake. VDDA
at 1.98 V with VDD at 1.71, 1.80 or 1.89 V, and VDD at 1.98 V with VDDA
at 1.62 V, wrote and read correctly.

Cause
-----

The word line swings to VDD, so the access device is weak against the
cell's pull-up on VDDA. The PMOS on VDDA that are gated from VDD-level
signals, among them the column select's WE-gated pull-ups (XQA2 and
XQB2), are not fully turned off when VDDA sits 0.36 V above VDD.

Fix
---

The circuit is unchanged. VDDA is a pin of its own at the same voltage
as VDD, as the plan has it, and the datasheet's pin table says so.

Runs
----

These runs were reported with the change request that asked for the
datasheet's supply condition. They were not repeated for that change,
and the project has no bench with the two supplies apart.
