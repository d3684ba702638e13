.. ==============================================================
.. model.rst   Real-number model of the read path
.. ==============================================================

=====================================
Real-number model of the read path
=====================================

1 Design
========

The module ``readpath_model`` (``model/readpath_model.sv``) stands in for
the column, the read path and the output latch in a logic simulation. It
holds sixteen bits, written while WE and exactly one word line are high.
On the rising edge of SEN it reads the selected word and sets DOUT after
the latch delay of section 2. A read is valid only with exactly one word
line high, CL high, WE low, SLEEP low and SEN rising at least T_RAIL_NS
after SLEEP fell; any other read drives DOUT unknown. A latch that has not
resolved when SEN falls also leaves DOUT unknown, because the equaliser
resets it and the output latch may be half written. DOUT holds its value
through sleep, as the output latch on the true rail does.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - type
     - function
   * - wl[15:0]
     - in
     - logic
     - word lines
   * - cl, we, din, sen, sleep
     - in
     - logic
     - column read, write enable, write data, sense enable, sleep
   * - i_against_ua
     - in
     - real
     - current applied against the read, in uA; positive is drawn from the bit line that the read does not pull
   * - dout
     - out
     - logic
     - read data
   * - sleep_na
     - out
     - real
     - read-path current, I_SLEEP_NA while SLEEP is high, else 0
   * - delay_ns
     - out
     - real
     - SEN-to-DOUT delay of the last read
   * - wake_ns
     - out
     - real
     - SLEEP falling to the first DOUT of a wake

2 Delay law
===========

The SEN-to-DOUT delay is

.. math::

   t = T_0 + \tau \ln\frac{I_{full}}{|I_{in} - I_{os}|}
       + Q \left(\frac{1}{I_{load} - I_{opp}} - \frac{1}{I_{load}}\right)

with the input and opposed currents

.. math::

   I_{in} = \pm (I_{cell} + I_{push} - I_{against}), \qquad
   I_{opp} = \max(I_{against}, 0) - I_{push}

where the sign of I_in follows the stored value (positive for a 1). The
first two terms are the law of the Read path architecture, section 7.
The latch regenerates from the current difference, so the delay falls by
tau for every factor e of net input current. I_os is the systematic
offset of the nominal circuit. Mismatch offset is not in the model and enters only
through i_against_ua, as the delay bench applies it.

The Q term is added because the transistors show it. A current applied
against a read is drawn from the bit line that the read does not pull,
and so from the conveyor branch that feeds the winning side of the latch.
That side then charges its output from what is left of the load current
I_load. At ss_cold a 4 uA differential read takes 1.51 ns alone and
1.92 ns with 12 uA opposed (sweep of section 4), which the first two
terms alone cannot tell apart.

I_push is the current that the selected cell's high side feeds into the
other bit line through its pull-up and access device. It flows where the
bit lines sit well below VDDA, and at ff_hot (bit lines near 0.6 V at
1.98 V) it is 5.5 uA against a read current of 18.9 uA. It adds to the
differential current and offsets the opposed current. Without it the
model read 1.353 ns against 1.068 ns on the transistors at ff_hot, an
error of 26.7% (model bench before I_push was measured, 2026-12-25).

3 Parameters
============

The model bench (``benches/model.py``, bench ``model`` of
``signoff/readpath.toml``) takes every parameter from its own block runs
at the corner that signoff sets. It simulates the drawn core as
extracted, with the column, column select and write driver as
schematics, and its controls come through the kit's buf_1 and buf_4 on
VDRV as the sequencer's do.

The latch run (``benches/model/latch.sp``) makes six test reads in the
sequencer's timing. Each test read selects no word and follows a read of
the opposite value, and currents are sunk at BL and BLB while CL is high.
The cases are listed below.

.. list-table::
   :header-rows: 1

   * - case
     - BL sink (uA)
     - BLB sink (uA)
     - read
     - differential (uA)
     - opposed (uA)
   * - 0
     - 4
     - 0
     - 0
     - 4
     - 0
   * - 1
     - 12
     - 0
     - 0
     - 12
     - 0
   * - 2
     - 16
     - 12
     - 0
     - 4
     - 12
   * - 3
     - 24
     - 12
     - 0
     - 12
     - 12
   * - 4
     - 0
     - 4
     - 1
     - 4
     - 0
   * - 5
     - 0
     - 12
     - 1
     - 12
     - 0

The read of word 0 that precedes cases 4 and 5 gives I_cell, I_push and
I_load at its SEN edge, from the selected cell's access devices and the
BL load units. I_full is set to I_cell + I_push, so that T0 refers to an
unopposed read at the full differential current. T0, tau, Q and I_os are
fitted by least squares (``readpath/model_fit.py``), with I_os searched
between the weakest read of each polarity. A fit that misses a test read
by more than 10%, or gives a negative tau or Q, fails the bench. The wake
run (``benches/model/wake.sp``) starts from the collapsed sleep state,
averages the read-path current over 5 to 10 ns as the sleep bench takes
it, then lowers SLEEP and times VVDD to 95% of VDD.

The fitted parameters at the five corners are given below, from the
model bench of the final run of ``.ci/run`` on a clean clone
(2026-12-25, commit 4fed8d3). The model's defaults in
``model/readpath_model.sv`` are an earlier tt fit, taken before the pass
devices and the delay chain changed; every bench that judges the model
sets the parameters of its own corner.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
     - unit
   * - T0_NS
     - 0.584
     - 0.873
     - 0.537
     - 0.729
     - 0.637
     - ns
   * - TAU_NS
     - 0.0864
     - 0.0981
     - 0.1042
     - 0.0781
     - 0.0960
     - ns
   * - I_OS_UA
     - 1.26
     - 1.67
     - 0.81
     - 1.87
     - 1.22
     - uA
   * - Q_FC
     - 3.53
     - 4.96
     - 4.31
     - 5.28
     - 3.32
     - fC
   * - I_LOAD_UA
     - 28.60
     - 23.26
     - 28.91
     - 27.89
     - 25.64
     - uA
   * - I_CELL_UA
     - 21.10
     - 17.78
     - 22.19
     - 23.24
     - 19.06
     - uA
   * - I_PUSH_UA
     - 0.01
     - 0.00
     - 2.95
     - 0.00
     - 0.00
     - uA
   * - I_FULL_UA
     - 21.11
     - 17.78
     - 25.13
     - 23.24
     - 19.06
     - uA
   * - worst fit error
     - 2.08
     - 2.75
     - 1.30
     - 3.21
     - 2.54
     - %
   * - T_RAIL_NS
     - 0.950
     - 1.267
     - 0.791
     - 1.235
     - 1.095
     - ns
   * - I_SLEEP_NA
     - 0.35
     - 0.26
     - 4.74
     - 0.26
     - 0.27
     - nA

4 Agreement
===========

The bench runs the model in Icarus through ``benches/rtl/model_tb.sv``,
which drives it from the sequencer and host program of the co-simulated
benches in their alternating mode with a wait of 1. It measures the same
read as the delay bench, read 4 (word 0 holding 0, right after a read of
1), with ioffset + ileak of ``benches/delay.sp`` against it. In the same
run the bench simulates the delay bench's own deck on the transistors and
measures it with ``readpath.measure``. The bench also checks that Icarus
gives the law's delay within 2 ps.

The specification holds the model within 15% of the transistors at every
corner. The results of the same runs are given below. The delay bench
applies 10 uA against the read since the offset rows allow it.

.. list-table::
   :header-rows: 1

   * - corner
     - model (ns)
     - transistors (ns)
     - error (%)
     - limit (%)
     - status
   * - tt
     - 0.697
     - 0.688
     - 1.26
     - 15
     - met
   * - ss_cold
     - 1.095
     - 1.089
     - 0.55
     - 15
     - met
   * - ff_hot
     - 0.633
     - 0.622
     - 1.86
     - 15
     - met
   * - sf_cold
     - 0.868
     - 0.855
     - 1.49
     - 15
     - met
   * - fs_cold
     - 0.779
     - 0.767
     - 1.52
     - 15
     - met

``make model-plot`` sweeps the latch run at 3 to 16 uA, alone and against
12 uA, at ss_cold and tt on the netlists of the model bench's runs
(``doc/plots/model_delay.png``, data in ``doc/plots/model_delay.csv``,
2026-12-25, before the pass devices and the delay chain changed; not run
again since). Points outside the fit stay within 4% of the law, the
largest miss being 3.9% at ss_cold for 3 uA against 12 uA.

.. image:: plots/model_delay.png

At ss_cold the bench took 79 s and 138 s of CPU time (two ngspice runs at
once, 2026-12-25), most of it in the transistors' delay read and the
latch run.

5 Range
=======

The law is fitted over differential currents of 4 to 12 uA, opposed
currents of 0 to 12 uA, and reads that follow a read of the opposite
value. A read of unchanged data, or one far outside that range, is an
extrapolation. I_push is measured on an unopposed read and held constant,
although at ff_hot it grows to about 6.8 uA with 12.7 uA opposed, because
BLB then sits lower. The wake part only marks a read unknown when SEN
comes earlier than T_RAIL_NS after SLEEP falls. It does not model the
settling of the bias VB after waking, which the wake bench measures.
