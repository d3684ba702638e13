.. ==============================================================
.. results.rst   Sign-off results, every row and corner
.. ==============================================================

.. Written by scripts/results.py from build/signoff/; do not edit.

Configuration ``readpath``, the final run of ``.ci/run`` on a clean clone, 2026-12-25, commit 4384f1d, verdict ``SIGNOFF OPEN``, on the drawn core extracted (capacitance only), the column, column select and write driver as schematics. A dash marks a corner where the row's bench does not run. The margin is the smallest distance inside the limit over the corners, in the row's unit, and is negative where the limit is missed.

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
     - 1.92
     - -
     - -
     - -
     - ns
     - -0.4199
     - extracted core, schematic column
     - open
   * - wake
     - at most 10
     - 5.676
     - 6.084
     - 5.566
     - 5.879
     - 5.782
     - ns
     - 3.916
     - extracted core, schematic column
     - met
   * - bitline_difference
     - at most 50
     - 119.2
     - 187.3
     - 125.3
     - 161.8
     - 132.1
     - mV
     - -137.3
     - extracted core, schematic column
     - open
   * - sleep_current
     - at most 50
     - -
     - -
     - 40.17
     - -
     - -
     - nA
     - 9.828
     - extracted core, schematic column
     - met
   * - energy
     - at most 2
     - 2.895
     - -
     - -
     - -
     - -
     - pJ
     - -0.8953
     - extracted core, schematic column
     - open
   * - model_agreement
     - at most 15
     - 2.406
     - 0.265
     - 2.98
     - 1.11
     - 5.635
     - %
     - 9.365
     - model against the extracted core
     - met
   * - conveyor_stability
     - at least 0
     - 4612
     - 4572
     - 7672
     - 4338
     - 4703
     - ohm
     - 4338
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
     - 1.356
     - 1.307
     - 1.31
     - 1.224
     - 1.381
     - x
     - 0.0238
     - extracted core, schematic column
     - met
   * - offset_mean
     - at least -1, at most 1
     - -0.5052
     - -
     - -
     - -
     - -
     - uA
     - 0.4948
     - extracted core, schematic column
     - met
   * - offset_sigma
     - at most 1.5
     - 1.627
     - -
     - -
     - -
     - -
     - uA
     - -0.1275
     - extracted core, schematic column
     - open
   * - replica_start
     - at least -4, at most 4
     - -
     - -12.22
     - -
     - -17.83
     - -
     - mV
     - -13.83
     - extracted core, schematic column
     - open
   * - rail_collapsed_at_wake
     - at least -100, at most 100
     - -0.232
     - -0.19
     - -0.216
     - -0.163
     - -0.231
     - mV
     - 99.77
     - extracted core, schematic column
     - met
   * - vvdd_rise
     - at most 2
     - -
     - 1.288
     - -
     - 1.255
     - -
     - ns
     - 0.7123
     - extracted core, schematic column
     - met
   * - bias_settled_at_wake
     - at most 4
     - -
     - 6.94
     - -
     - 6.407
     - -
     - mV
     - -2.94
     - extracted core, schematic column
     - open
   * - load_saturation
     - at least 0
     - 572.2
     - 224.4
     - 942.1
     - 202.4
     - 388.5
     - mV
     - 202.4
     - extracted core, schematic column
     - met
   * - conveyor_balance
     - at least 0
     - 2652
     - 2128
     - 3979
     - 1758
     - 2581
     - ohm
     - 1758
     - extracted core, schematic column
     - met
   * - cell_read_current
     - stretch
     - -
     - 17.74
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
     - 0.04674
     - -
     - -
     - nA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - offset_sigma_tt
     - stretch
     - 1.627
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
     - 2.006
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
     - 1.504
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
     - 1.707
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
     - 1.862
     - uA
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - delay_stretch
     - stretch
     - -
     - 1.92
     - -
     - -
     - -
     - ns
     - -
     - extracted core, schematic column
     - printed, gates nothing
   * - delay_bitline_cap
     - stretch
     - 0.691
     - 5.034
     - 1.154
     - 0.424
     - 3.426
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
     - 1.4735 (at least 1)
     - met

Configuration ``core``, the final run of ``.ci/run`` on a clean clone, 2026-12-25, commit 4384f1d, verdict ``SIGNOFF OPEN``, on each drawn cell extracted (capacitance only). A dash marks a corner where the row's bench does not run. The margin is the smallest distance inside the limit over the corners, in the row's unit, and is negative where the limit is missed.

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
     - 4626
     - 4599
     - 7695
     - ohm
     - 4599
     - extracted
     - met
   * - latch_resolve
     - at most 0.75
     - 0.5031
     - 0.9342
     - 0.4333
     - ns
     - -0.1842
     - extracted
     - open
   * - header_rail_rise
     - at most 2
     - 0.9148
     - 1.243
     - 0.7627
     - ns
     - 0.7567
     - extracted
     - met
   * - output_latch_write
     - at most 0.35
     - 0.2313
     - 0.3442
     - 0.1758
     - ns
     - 0.005799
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
     - 14.06
     - -
     - -
     - um
     - 25.94
     - extracted
     - met

The goals of the run are given below.

.. list-table::
   :header-rows: 1

   * - goal
     - result
     - status
   * - core_area_um2
     - 2062.9 (at most 1500)
     - open

The drawn core's cells are given below, as the analog configuration measured them in the final run of ``.ci/run`` on a clean clone, 2026-12-25, commit 4384f1d. The cells are stacked in one column.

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
     - 685.1 um2
   * - header
     - 11.36 um
     - 128.3 um2
   * - output_latch
     - 14.06 um
     - 172.9 um2
   * - core
     - 26.54 um
     - 2062.9 um2

The average supply currents are given below, from the energy bench (tt, 1.8 V, one read each 10 ns) and the sleep bench (ff_hot, 1.98 V, 85 C) of the read path, in the final run of ``.ci/run`` on a clean clone, 2026-12-25, commit 4384f1d.

.. list-table::
   :header-rows: 1

   * - supply
     - corner
     - current
   * - VDD, reads at 100 MHz
     - tt
     - 65.2 uA
   * - VDDA, reads at 100 MHz
     - tt
     - 78.1 uA
   * - input pins, reads at 100 MHz
     - tt
     - 17.5 uA
   * - VDD and VDDA in sleep, array excluded
     - ff_hot
     - 40.2 nA
   * - array in sleep, VSSA
     - ff_hot
     - 0.803 nA
