.. ==============================================================
.. extracted_device_probes.rst   Device probes on the drawn conveyor
.. ==============================================================

Device probes on the drawn conveyor
===================================

Failure
-------

In the first whole run on the extracted core (2026-12-25) every row of
the conveyor bench had no value at any corner, the input resistance
rows included.

Cause
-----

The bench measured the margins to saturation of P1, P2, N1 and N2 from
their device parameters (``@m`` probes of vds and vdsat). The extracted
netlist renumbers the drawn devices, so those measures found nothing,
and every figure of the run was voided with them.

Fix
---

The input resistance at the read point and at balance and the loads'
margins stay in the conveyor bench, which now probes only nets and the
schematic column select. The conveyor's own device margins moved to the
bench ``conveyor_margins``. On the extracted core it still has no value,
so its three rows stand in ``signoff/pending`` with the schematic
figures in their place (441, 564 and 545 mV at ss_cold).
