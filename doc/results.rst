.. ==============================================================
.. results.rst   Sign-off results, every row and corner
.. ==============================================================

.. Written by scripts/results.py from build/signoff/; do not edit.

Configuration ``readpath``, ``signoff run`` of 2026-12-25, verdict ``SIGNOFF OPEN``, on the drawn core extracted (capacitance only), the column, column select and write driver as schematics. A dash marks a corner where the row's bench does not run.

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
     - status
   * - function_typical
     - at least 32
     - 32
     - -
     - -
     - -
     - -
     - reads
     - met
   * - function
     - at least 32
     - 32
     - 32
     - 32
     - 32
     - 32
     - reads
     - met
   * - delay
     - at most 1.5
     - -
     - 1.92
     - -
     - -
     - -
     - ns
     - open
   * - wake
     - at most 10
     - 5.676
     - 6.084
     - 5.566
     - 5.879
     - 5.782
     - ns
     - met
   * - bitline_difference
     - at most 50
     - 119.2
     - 187.3
     - 125.3
     - 161.8
     - 132.1
     - mV
     - open
   * - sleep_current
     - at most 50
     - -
     - -
     - 40.17
     - -
     - -
     - nA
     - met
   * - energy
     - at most 2
     - 2.895
     - -
     - -
     - -
     - -
     - pJ
     - open
   * - conveyor_stability
     - at least 0
     - 4612
     - 4572
     - 7672
     - 4338
     - 4703
     - ohm
     - met
   * - load_to_cell
     - at least 1.2, at most 1.5
     - 1.356
     - 1.307
     - 1.31
     - 1.224
     - 1.381
     - x
     - met
   * - offset_mean
     - at least -1, at most 1
     - -0.5143
     - -
     - -
     - -
     - -
     - uA
     - met
   * - offset_sigma
     - at most 1.5
     - 1.632
     - -
     - -
     - -
     - -
     - uA
     - open
   * - replica_start
     - at least -4, at most 4
     - -
     - -12.22
     - -
     - -17.83
     - -
     - mV
     - open
   * - rail_collapsed_at_wake
     - at least -100, at most 100
     - -0.232
     - -0.19
     - -0.216
     - -0.163
     - -0.231
     - mV
     - met
   * - vvdd_rise
     - at most 2
     - -
     - 1.288
     - -
     - 1.255
     - -
     - ns
     - met
   * - bias_settled_at_wake
     - at most 4
     - -
     - 6.94
     - -
     - 6.407
     - -
     - mV
     - open
   * - load_saturation
     - at least 0
     - 572.2
     - 224.4
     - 942.1
     - 202.4
     - 388.5
     - mV
     - met
   * - conveyor_balance
     - at least 0
     - 2653
     - 2128
     - 3979
     - 1758
     - 2581
     - ohm
     - met
   * - cell_read_current
     - stretch
     - -
     - 17.74
     - -
     - -
     - -
     - uA
     - printed, gates nothing
   * - cell_leakage
     - stretch
     - -
     - -
     - 0.04674
     - -
     - -
     - nA
     - printed, gates nothing
   * - offset_sigma_tt
     - stretch
     - 1.632
     - -
     - -
     - -
     - -
     - uA
     - printed, gates nothing
   * - offset_sigma_ss_cold
     - stretch
     - -
     - 2.024
     - -
     - -
     - -
     - uA
     - printed, gates nothing
   * - offset_sigma_ff_hot
     - stretch
     - -
     - -
     - 1.5
     - -
     - -
     - uA
     - printed, gates nothing
   * - offset_sigma_sf_cold
     - stretch
     - -
     - -
     - -
     - 1.696
     - -
     - uA
     - printed, gates nothing
   * - offset_sigma_fs_cold
     - stretch
     - -
     - -
     - -
     - -
     - 1.898
     - uA
     - printed, gates nothing
   * - delay_stretch
     - stretch
     - -
     - 1.92
     - -
     - -
     - -
     - ns
     - printed, gates nothing
   * - delay_bitline_cap
     - stretch
     - 0.691
     - 5.034
     - 1.154
     - 0.424
     - 3.426
     - %
     - printed, gates nothing

The goals of the run are given below.

.. list-table::
   :header-rows: 1

   * - goal
     - result
     - status
   * - sense_margin
     - 1.4607 (at least 1)
     - met

Configuration ``core``, ``signoff run`` of 2026-12-25, verdict ``SIGNOFF OPEN``, on each drawn cell extracted (capacitance only). A dash marks a corner where the row's bench does not run.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - unit
     - status
   * - conveyor_input_resistance
     - at least 0
     - 4626
     - 4599
     - 7695
     - ohm
     - met
   * - latch_resolve
     - at most 0.75
     - 0.5031
     - 0.9342
     - 0.4333
     - ns
     - open
   * - header_rail_rise
     - at most 2
     - 0.9148
     - 1.243
     - 0.7627
     - ns
     - met
   * - output_latch_write
     - at most 0.35
     - 0.2313
     - 0.3442
     - 0.1758
     - ns
     - met
   * - conveyor_width
     - at most 40
     - -
     - -
     - -
     - um
     - met
   * - current_latch_width
     - at most 40
     - -
     - -
     - -
     - um
     - met
   * - header_width
     - at most 40
     - -
     - -
     - -
     - um
     - met
   * - output_latch_width
     - at most 40
     - -
     - -
     - -
     - um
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
