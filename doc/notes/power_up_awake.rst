.. ==============================================================
.. power_up_awake.rst   Replica bias after a power-up with SLEEP low
.. ==============================================================

Power-up with SLEEP low
=======================

Failure
-------

With SLEEP held low while the supplies and the input drivers ramped
from 0 V together, with no initial condition, the replica bias settled
with VB near the supply, so the bit-line loads were almost off. Reads
of 0 failed at tt, ss_cold, sf_cold and fs_cold, and reads of 1 passed.
ff_hot started. Once the path had slept, it read correctly at every
corner.

Cause
-----

The replica loop has a state with almost no current. Sleep takes it
out of that state, because it holds S and VB at VSS, so that the VB
diode charges VB from below at full VSG when SLEEP falls. Without sleep
the loop left that state by itself within the run at tt, and had not
left it by the end of the run at ss_cold.

Fix
---

The circuit is unchanged. SLEEP must be high while the supplies ramp,
as the sequencer's reset holds it, and the datasheet's operation section
says so. With SLEEP high during the ramp, every corner started and read
correctly, with ramps of 20 ns and 10 us.

Runs
----

These runs were reported with the change request that asked for the
datasheet's power-up condition. They were not repeated for that change,
and the project has no bench for a supply ramp.
