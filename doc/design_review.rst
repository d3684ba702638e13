.. ==============================================================
.. design_review.rst   Review findings of the read path and their status
.. ==============================================================

=============================
Read path design review table
=============================

1 Findings of the plan review
=============================

The plan was reviewed before design work. Each finding below names its
failing case, its severity, the fix taken in the circuit or benches, and
the bench or run that covers it. Figures are from schematic runs of
``signoff sim`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix taken
     - covered by
   * - DR-1
     - Conveyor stack did not fit in 1.62 V at ss_cold, and P1's body
       effect was left out.
     - blocker
     - P1 and P2 had their wells on their own sources (on VDD since
       DR-31); N1 and N2 run near weak inversion; the loads are current
       sources.
     - conveyor bench prints the margin to saturation of P1, P2, N1, N2
       and both loads (project rows ``p1_saturation``, ``p2_saturation``,
       ``n1_saturation``, ``load_saturation``); the read and delay benches
       run at ss_cold and sf_cold.
   * - DR-2
     - Static loads let the conveyor bias follow the supply, so the read
       side cut off at ss_cold or the energy row failed at tt.
     - blocker
     - CL-switched PMOS current sources mirrored from a replica of the
       cell's read stack; cell access devices at L = 2.4 um for about
       20 uA at tt.
     - cell bench at every corner prints ``read_ua`` and ``load_ratio``;
       project row ``load_to_cell`` holds the ratio at 1.2 or more; energy
       row.
   * - DR-3
     - Latch regeneration current flowed through N1 and N2 and moved the
       bit lines by 100 to 150 mV.
     - major
     - The latch takes its input from NMOS mirror copies (two times N1)
       whose drains never connect to DL or DLB.
     - ``read.bl_diff_mv`` at every corner, from SEN rising: 28 to 36 mV
       while sensing; the row stays open for two transients at the ends of
       the window, which are not latch current.
   * - DR-4
     - Output latch written while OUT equalled OUTB, so unchanged data
       glitched DOUT.
     - major
     - OUT and OUTB rest at VSS and only the winning side rises; the
       output latch is written only through stacks enabled by SEN.
     - read bench judges every read on DOUT never moving more than 10% of
       VDD the wrong way and on DOUT after SEN falls, with reads of
       unchanged data of both polarities; delay bench takes the last
       crossing.
   * - DR-5
     - Pass resistance split the cell current and hid the real BL
       difference.
     - major
     - Loads are current sources behind wide switches; BL and BLB are
       probed at the column; offsets are injected at BL.
     - read bench probes ``xdut.bl`` and ``xdut.blb``; offset and delay
       benches inject at ``xdut.bl``.
   * - DR-6
     - A signed bit-line difference hid reads of the other polarity.
     - minor
     - ``bl_diff_mv`` is the largest absolute difference over every read.
     - pytest case with +38 mV and -58 mV in both orders.
   * - DR-7
     - Offset budget did not close and left out pairs.
     - major
     - Every pair is in the offset bench, which simulates the whole path
       with mismatch; the offset is printed signed.
     - offset bench, 30 samples at each corner; goal ``sense_margin``
       (0.88 in the reference run, open); project row
       ``offset_within_applied`` (open).
   * - DR-8
     - The bench's sky130_fd_sc_hd drivers leaked into the sleep figure.
     - major
     - Drivers sit on VDRV; the sleep figure is I(VDD) + I(VDDA) less the
       current that enters the column, which leaves it through VSSA.
     - sleep bench at ff_hot.
   * - DR-9
     - A wake from a still-charged VVDD passed with any header.
     - blocker
     - The wake and sleep benches start with VVDD, the latch nodes and
       OUT/OUTB at 0 V, and hold SLEEP high from the first time step.
     - wake bench at every corner; project row ``rail_collapsed_at_wake``
       holds VVDD within 100 mV of VSS at the SLEEP edge.
   * - DR-10
     - The kit's sf and fs sections simulate the opposite skew to their
       names.
     - minor
     - sf_cold is taken as the slow-PMOS corner and fs_cold as the
       slow-NMOS corner; corner names are the kit's.
     - every row that holds at every corner runs at both.
   * - DR-11
     - 150 offset runs with alterparam searches would take 44 minutes.
     - major
     - The offset bench searches with ``alter`` of one current source in
       one ngspice run: its bracket widens from zero by doubling, then
       five halvings leave it within 31 nA for any offset under 4 uA.
     - ``.ci/run`` prints its run time.
   * - DR-12
     - A wait counter one short only changes the searched wait, which no
       row holds.
     - minor
     - The sequencer's self-checking bench counts the wait against a
       cycle reference written from the timing of the plan, so a wait
       counter one short fails it. The model alone would not catch it,
       because its rail rises well within the earliest SEN.
     - ``logic_bench``; the fault ``tests/faults/wait_short.patch`` in
       ``signoff/readpath.toml``.

2 Cases of the second review
============================

The four cases below were found by reading the plan. Each was checked
against the circuit with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - case
     - failing case
     - status and fix
     - covered by
   * - 1
     - With the bias following the cell, the largest offset sigma occurs
       at ff_hot, where the load current is largest.
     - Still open. The cell current spread was cut (17.6 to 23 uA over
       the corners), but the replica does not track the cell at ff_hot,
       where the loads run at about 2.7 times the cell. Sigma is measured
       at every corner; the ff_hot value is held to 2.5 uA by a project
       row, which stands in signoff/pending while it fails.
     - offset bench at ff_hot; project row ``offset_budget_ff_hot``.
   * - 2
     - The replica bias line and the data lines cannot settle in the one
       cycle between CL and SEN.
     - Fixed. The replica runs whenever the path is awake, and VB is
       pulled to VSS in sleep, so the diode charges it from below at full
       VSG on waking. DL and DLB are held at a replica diode level while
       CL is low and awake, and at VDD in sleep.
     - wake bench (VB from VSS, DL and DLB from VDD); delay bench at
       ss_cold with the sequencer's 2.5 ns from CL to SEN.
   * - 3
     - The sleep row did not count the read path's own current from
       VDDA, such as a replica left on.
     - Fixed. The sleep figure is I(VDD) + I(VDDA) - I(VSSA), where the
       column alone returns to VSSA, so only the array is excluded. The
       replica is cut by a bias header in sleep.
     - sleep bench at ff_hot.
   * - 4
     - Delay and offset benches could sense from a settled state that the
       sequencer never gives.
     - Fixed. The delay bench runs the sequencer itself and times a read
       of 1 that follows a read of 0; the offset bench drives WL, CL and
       SEN at the sequencer's spacing and starts its test read from a
       read of the opposite value.
     - delay and offset benches.

3 Changes to the architecture
=============================

The changes below were made while the blocks were designed. They add
ports or devices to the plan; each is listed with its reason and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - change
     - reason
     - covered by
   * - column_select gains SLEEP and VB ports; bias header and VB
       pull-down
     - The replica must run while awake (case 2) and be cut in sleep
       (case 3); the conveyor's preset needs the bias.
     - wake and sleep benches
   * - conveyor gains SLEEP and VB ports; data-line preset and sleep
       pull-ups
     - Charging DL and DLB (about 0.4 pF each) from VSS takes several
       cycles; the low-Vt PMOS leak about 1 uA/um at ff_hot, so the sleep
       path from the bit lines must end in the plain-Vt feet.
     - wake, sleep and delay benches
   * - readpath gains VSSA, the column's own ground
     - The array's current must be told apart from the read path's.
     - sleep bench
   * - read pass devices are pfet_01v8_lvt
     - The bit lines sit near 1.1 V at ss_cold, where a plain PMOS with
       its gate at VSS is barely on.
     - read bench at ss_cold and sf_cold; ``read.bl_diff_mv``
   * - output latch writes both of its nodes
     - A write of 0 that waited for a keeper PMOS took 1 ns longer than a
       write of 1.
     - delay bench, read bench
   * - mirror copies are twice N1
     - Halves the latch pair's share of the offset and the latch's
       discharge time.
     - offset and delay benches

4 Findings of the review of the first circuit and of revision 2
=================================================================

The whole first circuit and the revised plan were reviewed again. The
findings below name the failing case, the fix taken and the row or run
that covers it. Figures are from the final sign-off run of 2026-12-25
named in the README unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix taken
     - covered by
   * - DR-13
     - The delay row was met under 10 uA of applied offset, below the
       measured 6 sigma of 15 uA at ss_cold.
     - blocker
     - The applied current is the measured mean plus six sigma. Project
       rows hold the mean within 1 uA and sigma within 1.5 uA at every
       corner, which would bring it to 10 uA. The current follows the word line of the measured
       read, because an offset draws no current from an idle column.
     - ``delay`` at ss_cold; ``offset_mean`` and ``offset_sigma`` at every
       corner (30 samples). Met: with the transmission-gate pass devices
       and the P wells on VDD sigma is 1.07 to 1.26 uA and the largest
       mean plus six sigma is 7.7 uA (fs_cold), so the bench applies the
       10 uA that the rows allow, and the delay is 1.089 ns on the
       extracted core (DR-25).
   * - DR-14
     - The load current ran 1.37 to 2.71 times the cell current, because
       the replica's access drain sat at VB.
     - major
     - The replica cell draws from a low-Vt PMOS diode through a cascode
       held at the bit-line level of a conveyor-stack reference, and is
       mirrored into the VB diode.
     - ``load_to_cell`` (1.2 to 1.5) at every corner. Met, 1.20 to 1.37.
   * - DR-15
     - The bit lines swung 0.5 V in common mode at every CL edge.
     - major
     - A clamp holds BL and BLB at a reference level while the path is
       awake and CL and WE are low. RBL and RBLB rest at VDDA in sleep.
     - ``bitline_difference`` at every corner. Open: 79 to 101 mV, set by
       the transient at the CL edge (DR-23).
   * - DR-16
     - The offset shares ran in weak inversion and settled too slowly.
     - major
     - N1, N2, P1, P2 and the mirror copies carry matched kit poly
       resistors (gm R about 1.4), budgeted pair by pair.
     - ``offset_sigma`` at every corner; ``make sensitivity``. Met at tt,
       where the row is judged (1.16 uA), and 1.07 to 1.26 uA at the
       other corners. Most of the former spread came from the read pass
       devices' channel charge (note on the pass devices).
   * - DR-17
     - The applied-offset row ran at tt only.
     - minor
     - Replaced by ``offset_mean`` and ``offset_sigma`` at every corner.
     - those rows. Fixed.
   * - DR-18
     - DOUT dips below VSS and rises above VDD through the driver's
       gate-drain capacitance at SEN edges.
     - minor
     - The read bench judges DOUT only against moves of 10% of VDD the
       wrong way. Since DR-25 the output latch writes DOUT from its own
       SEN-enabled stacks, with no slowed driver.
     - ``function`` at every corner. Met, 32 of 32 reads at every corner.
   * - DR-19
     - A replica at the bit-line level needs a loop or an equivalent
       structure with its start-up and settling shown.
     - major
     - No loop is used. The replica is open-loop, with a wake boost of
       four matched replica units from SLEEP falling to the first CL
       edge, and two off devices or one off plain-Vt device in every
       sleep path.
     - ``replica_start`` and ``bias_settled_at_wake`` at ss_cold and
       sf_cold; ``load_to_cell``; ``sleep_current``. Open: VB is 11 to
       14 mV off 2.5 ns after waking against 4 mV (DR-35); sleep and
       ratio met.
   * - DR-20
     - Degeneration of N1 and N2 alone would make the conveyor latch at
       balance, unseen by the row at the read point.
     - major
     - P1 and P2 carry the same resistors as N1 and N2.
     - ``conveyor_balance`` (rin at balance, no word selected) and
       ``conveyor_stability`` at every corner. Met.
   * - DR-21
     - The energy row left out the charge of the IP's own input pins.
     - major
     - The energy bench counts the charge that the drivers push into CL,
       SEN, SLEEP, WE, DIN and the word lines through 0 V sense sources.
     - ``energy`` at tt (``pins_pj``). Counted (0.36 pJ); the row is
       open at 2.93 pJ.
   * - DR-22
     - A header at a fifth of its width would still pass the wake row.
     - minor
     - Project row on VVDD's rise to 95% within 2 ns, and the planted
       header fault aimed at it.
     - ``vvdd_rise`` at ss_cold and sf_cold; the header fault in
       ``signoff/readpath.toml``. Met, and the fault is caught.

5 Findings of the review of the drawn core and of revision 3
=============================================================

The drawn core and revision 3 of the plan were reviewed from the runs
of the landed design. The findings below name the failing case, the fix
taken and the row or run that covers it. Figures are ``signoff sim``
runs on the extracted core of 2026-12-25 unless a row says otherwise;
the README names the final run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - id
     - failing case
     - severity
     - fix taken
     - covered by
   * - DR-23
     - The conveyor's input resistance at the read point is about
       4.6 kohm, so BL - BLB is 85 to 98 mV in every read.
     - blocker
     - Project row on rin times the cell current (35 mV). The P wells
       went to VDD (DR-31); a 64 um pair and smaller P resistors did not
       reach the row without slowing the delay or latching at balance,
       and the read's difference turned out to be set by the CL edge's
       transient rather than by rin (note on the conveyor's read side).
     - ``rin_cell_drop`` at every corner; ``bitline_difference``. Open:
       72 to 97 mV; 79 to 101 mV in the reads.
   * - DR-24
     - A written bit line is not restored before the next read.
     - major
     - Recovery stacks in the clamp, armed by a write or by sleep and
       cleared by the next CL edge, hold both lines at the clamp level
       with six times its current (note on write recovery).
     - ``read.bl_diff_write_mv`` at every corner. 78 to 98 mV (was 187 mV
       at ss_cold), the level of a read that follows a read; the row
       stays open with DR-23.
   * - DR-25
     - 0.87 ns of the delay is fixed logic, and the latch needs 1.02 ns
       at the applied offset.
     - blocker
     - The output latch writes DOUT from its own stacks, the SEN buffer
       and latch pair were resized (note on the delay chain), the read
       pass devices became transmission gates (note on the pass
       devices), and the applied offset is the 10 uA that the offset
       rows allow.
     - ``delay`` at ss_cold: met, 1.089 ns (SENI 0.197, latch 0.618,
       output 0.174, DOUT 0.101 ns); core rows ``latch_resolve``
       (0.624 ns) and ``latch_to_dout`` (0.320 ns) at ss_cold, met.
   * - DR-26
     - The column select alone spends 1.40 pJ a read.
     - major
     - The energy bench prints each block's share, from 0 V sources in a
       generated copy of the top. The transmission gates cut the
       control share from 0.32 to 0.10 pJ.
     - ``energy`` at tt and its printed shares. Open: 2.933 pJ.
   * - DR-27
     - The three saturation rows were marked as tool faults.
     - minor
     - The margins bench reads each device's terminal voltages on its
       nets and takes the saturation voltage from a twin kit device
       driven by voltage-controlled sources.
     - ``p1_saturation``, ``p2_saturation``, ``n1_saturation`` at every
       corner on both netlists. Met, P1 +141 mV at ff_hot (DR-31).
   * - DR-28
     - The layout script holds a channel router and a placement search.
     - minor
     - Not done here: the redraw with hand-placed tracks is the next
       piece of work.
     - Open; the script is unchanged apart from the cells' new sizes.
   * - DR-29
     - The first read after waking is judged at a wait that only DOUT
       chose.
     - minor
     - The read bench prints the first read of the run, which follows
       waking, as its own figure. The operating wait per corner is not
       set yet, because the bit-line row misses at every wait.
     - ``read.bl_diff_first_mv``. Open: 79 to 101 mV; every corner
       reads at a wait of 0.
   * - DR-30
     - The sleep current rose from 0.76 to 40 nA, almost all on VDDA.
     - minor
     - The clamp enable's sleep-gated PMOS, the only off device in its
       path, is drawn at L = 0.5 um. The sleep bench prints the VDDA
       share.
     - ``sleep_current`` at ff_hot: met, 4.7 nA, 2.7 nA of it from
       VDDA.
   * - DR-31
     - The conveyor's PMOS pair leaves saturation at ff_hot.
     - blocker
     - P1 and P2 have their wells on VDD, and so has the PMOS diode of
       the replica's level reference that stands for P1, so the ratio
       still tracks (note on the conveyor's read side).
     - ``p1_saturation`` and ``load_saturation`` at every corner. Met:
       P1 +141 mV at ff_hot, loads +143 mV at sf_cold.
   * - DR-32
     - A load ratio near 2.0 breaks the cold headroom.
     - blocker
     - The ratio stays near 1.3.
     - ``load_to_cell`` and ``load_saturation`` at every corner. Met.
   * - DR-33
     - A load ratio near 2.0 breaks the column select's energy.
     - blocker
     - The ratio stays near 1.3. A low-power bias keeper cut the bias
       share from 0.42 to 0.07 pJ but broke VB's settling after waking
       and was not taken (note on the bias keeper).
     - ``energy`` and its shares. Open.
   * - DR-34
     - The current latch's energy line was below what its devices cost.
     - major
     - The resized latch spends 0.91 pJ (0.33 on VDD, 0.59 through the
       header) against its 0.70 pJ line; its SEN buffer and pair grew
       for the delay.
     - ``energy`` shares. Open.
   * - DR-35
     - The wake bias was judged at the first CL edge only.
     - major
     - The recovery stacks, armed in sleep, restore the bit lines on
       waking; the bias itself is unchanged, and its assist still ends
       at the first CL edge, because the sequencer gives no signal one
       edge before CL.
     - ``bias_settled_at_wake``, now over the whole first read
       (``wake.vb_read_mv``), and ``replica_start`` at ss_cold and
       sf_cold. Open: 31.0 and 25.6 mV against 4 mV (4.0 and 3.8 mV at
       the CL edge itself); 10.7 and 13.9 mV 2.5 ns after SLEEP falls.
   * - datasheet
     - The documents omitted VDDA at VDD, SLEEP high at power-up and the
       offset's condition (notes on writes with VDDA above VDD and on
       power-up with SLEEP low).
     - major
     - Datasheet and README state them.
     - Documents only.
