.. ==============================================================
.. results.rst   Sign-off results, every row and corner
.. ==============================================================

.. Written by scripts/results.py from build/signoff/; do not edit.

Configuration ``readpath``, final run of ``.ci/run`` on a clean clone, 2026-12-25, commit 4fed8d3, verdict ``SIGNOFF OPEN``, on the drawn core extracted (capacitance only), the column, column select and write driver as schematics. A dash marks a corner where the row's bench does not run. The margin is the smallest distance inside the limit over the corners, in the row's unit, and is negative where the limit is missed.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_cold
     - unit
     - margin
     - source
     - status
   * - function_typical
     - at least 32
     - 32
     - -
     - -
     - -
     - -
     - reads
     - 0
     - extracted core, schematic column
     - met
   * - function
     - at least 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - reads
     - 0
     - extracted core, schematic column
     - met
   * - delay
     - at most 1.5
     - -
     - 1.089
     - -
     - -
     - -
     - ns
     - 0.411
     - extracted core, schematic column
     - met
   * - wake
     - at most 10
     - 5.485
     - 5.704
     - 5.4
     - 5.587
     - 5.545
     - ns
     - 4.296
     - extracted core, schematic column
     - met
   * - bitline_difference
     - at most 50
     - 91.59
     - 87.07
     - 101.3
     - 97.79
     - 79.39
     - mV
     - -51.3
     - extracted core, schematic column
     - open
   * - sleep_current
     - at most 50
     - -
     - -
     - 4.738
     - -
     - -
     - nA
     - 45.26
     - extracted core, schematic column
     - met
   * - energy
     - at most 2
     - 2.933
     - -
     - -
     - -
     - -
     - pJ
     - -0.9334
     - extracted core, schematic column
     - open
   * - model_agreement
     - at most 15
     - 1.261
     - 0.55
     - 1.857
     - 1.485
     - 1.52
     - %
     - 13.14
     - model against the extracted core
     - met
   * - conveyor_stability
     - at least 0
     - 3575
     - 4082
     - 3795
     - 3844
     - 3888
     - ohm
     - 3575
     - extracted core, schematic column
     - met
   * - logic_bench
     - at most 0
     - 0
     - -
     - -
     - -
     - -
     - failures
     - 0
     - model and RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0
     - -
     - -
     - -
     - -
     - outputs
     - 0
     - RTL in Icarus
     - met
   * - logic_setup
     - at least 0
     - 0.0519
     - -
     - -
     - -
     - -
     - ns
     - 0.0519
     - routed sequencer, stock flow
     - met
   * - logic_hold
     - at least 0
     - 0.1173
     - -
     - -
     - -
     - -
     - ns
     - 0.1173
     - routed sequencer, stock flow
     - met
   * - logic_routed
     - at most 0
     - 0
     - -
     - -
     - -
     - -
     - violations
     - 0
     - routed sequencer, stock flow
     - met
   * - load_to_cell
     - at least 1.2, at most 1.5
     - 1.37
     - 1.286
     - 1.333
     - 1.204
     - 1.365
     - x
     - 0.00415
     - extracted core, schematic column
     - met
   * - offset_mean
     - at least -1, at most 1
     - -0.4063
     - -
     - -
     - -
     - -
     - uA
     - 0.5937
     - extracted core, schematic column
     - met
   * - offset_sigma
     - at most 1.5
     - 1.157
     - -
     - -
     - -
     - -
     - uA
     - 0.3425
     - extracted core, schematic column
     - met
   * - replica_start
     - at least -4, at most 4
     - -
     - -10.71
     - -
     - -13.91
     - -
     - mV
     - -9.913
     - extracted core, schematic column
     - open
   * - rail_collapsed_at_wake
     - at least -100, at most 100
     - -0.213
     - -0.176
     - -0.197
     - -0.152
     - -0.216
     - mV
     - 99.78
     - extracted core, schematic column
     - met
   * - vvdd_rise
     - at most 2
     - -
     - 1.267
     - -
     - 1.235
     - -
     - ns
     - 0.733
     - extracted core, schematic column
     - met
   * - bias_settled_at_wake
     - at most 4
     - -
     - 31.03
     - -
     - 25.61
     - -
     - mV
     - -27.03
     - extracted core, schematic column
     - open
   * - p1_saturation
     - at least 0
     - 326
     - 511.1
     - 141.3
     - 552.3
     - 286.8
     - mV
     - 141.3
     - extracted core, schematic column
     - met
   * - p2_saturation
     - at least 0
     - 470.9
     - 635.6
     - 323.9
     - 695.9
     - 412.7
     - mV
     - 323.9
     - extracted core, schematic column
     - met
   * - n1_saturation
     - at least 0
     - 472.2
     - 548.5
     - 403.4
     - 489.7
     - 564.5
     - mV
     - 403.4
     - extracted core, schematic column
     - met
   * - load_saturation
     - at least 0
     - 477
     - 161.6
     - 839.4
     - 142.9
     - 324.7
     - mV
     - 142.9
     - extracted core, schematic column
     - met
   * - conveyor_balance
     - at least 0
     - 2280
     - 2132
     - 2509
     - 1783
     - 2282
     - ohm
     - 1783
     - extracted core, schematic column
     - met
   * - rin_cell_drop
     - at most 35
     - 75.28
     - 72.09
     - 96.87
     - 88.62
     - 73.81
     - mV
     - -61.87
     - extracted core, schematic column
     - open
   * - cell_read_current
     - stretch
     - -
     - 17.83
     - -
     - -
     - -
     - uA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - cell_leakage
     - stretch
     - -
     - -
     - 0.05144
     - -
     - -
     - nA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - offset_sigma_tt
     - stretch
     - 1.157
     - -
     - -
     - -
     - -
     - uA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - offset_sigma_ss_cold
     - stretch
     - -
     - 1.213
     - -
     - -
     - -
     - uA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - offset_sigma_ff_hot
     - stretch
     - -
     - -
     - 1.07
     - -
     - -
     - uA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - offset_sigma_sf_cold
     - stretch
     - -
     - -
     - -
     - 1.195
     - -
     - uA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - offset_sigma_fs_cold
     - stretch
     - -
     - -
     - -
     - -
     - 1.258
     - uA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - delay_stretch
     - stretch
     - -
     - 1.089
     - -
     - -
     - -
     - ns
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - delay_bitline_cap
     - stretch
     - 2.531
     - 3.057
     - 2.086
     - 2.777
     - 3.037
     - %
     - -
     - extracted core, schematic column
     - printed, gates nothing

The goals of the run are given below.

.. list-table::
   :header-rows: 1

   * - goal
     - result
     - status
   * - sense_margin
     - 2.3609 (at least 1)
     - met

Configuration ``core``, final run of ``.ci/run`` on a clean clone, 2026-12-25, commit 4fed8d3, verdict ``SIGNOFF OPEN``, on each drawn cell extracted (capacitance only). A dash marks a corner where the row's bench does not run. The margin is the smallest distance inside the limit over the corners, in the row's unit, and is negative where the limit is missed.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - unit
     - margin
     - source
     - status
   * - conveyor_input_resistance
     - at least 0
     - 3582
     - 4104
     - 3808
     - ohm
     - 3582
     - extracted
     - met
   * - latch_resolve
     - at most 0.75
     - 0.4719
     - 0.6243
     - 0.388
     - ns
     - 0.1257
     - extracted
     - met
   * - latch_to_dout
     - at most 0.35
     - 0.1937
     - 0.3203
     - 0.14
     - ns
     - 0.02966
     - extracted
     - met
   * - header_rail_rise
     - at most 2
     - 0.9141
     - 1.216
     - 0.7656
     - ns
     - 0.7838
     - extracted
     - met
   * - output_latch_write
     - at most 0.35
     - 0.07042
     - 0.103
     - 0.05495
     - ns
     - 0.247
     - extracted
     - met
   * - conveyor_width
     - at most 40
     - 26.21
     - -
     - -
     - um
     - 13.79
     - extracted
     - met
   * - current_latch_width
     - at most 40
     - 26.54
     - -
     - -
     - um
     - 13.46
     - extracted
     - met
   * - header_width
     - at most 40
     - 11.36
     - -
     - -
     - um
     - 28.64
     - extracted
     - met
   * - output_latch_width
     - at most 40
     - 14.85
     - -
     - -
     - um
     - 25.15
     - extracted
     - met

The goals of the run are given below.

.. list-table::
   :header-rows: 1

   * - goal
     - result
     - status
   * - core_area_um2
     - 2088.5 (at most 1500)
     - open

The drawn core's cells are given below, as the analog configuration measured them in final run of ``.ci/run`` on a clean clone, 2026-12-25, commit 4fed8d3. The cells are stacked in one column.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - area
   * - conveyor
     - 26.21 um
     - 1076.6 um2
   * - current_latch
     - 26.54 um
     - 701.1 um2
   * - header
     - 11.36 um
     - 128.3 um2
   * - output_latch
     - 14.85 um
     - 182.6 um2
   * - core
     - 26.54 um
     - 2088.5 um2

The average supply currents are given below, from the energy bench (tt, 1.8 V, one read each 10 ns) and the sleep bench (ff_hot, 1.98 V, 85 C) of the read path, in final run of ``.ci/run`` on a clean clone, 2026-12-25, commit 4fed8d3.

.. list-table::
   :header-rows: 1

   * - supply
     - corner
     - current
   * - VDD, reads at 100 MHz
     - tt
     - 67.2 uA
   * - VDDA, reads at 100 MHz
     - tt
     - 75.9 uA
   * - input pins, reads at 100 MHz
     - tt
     - 19.9 uA
   * - VDD and VDDA in sleep, array excluded
     - ff_hot
     - 4.74 nA
   * - array in sleep, VSSA
     - ff_hot
     - 0.803 nA
