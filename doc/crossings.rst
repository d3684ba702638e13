.. ==============================================================
.. crossings.rst   Shortest benches at the corner crossings
.. ==============================================================

.. Written by scripts/crossings.py (make crossings); do not edit.

=========================
Corner crossings, results
=========================

Each block's shortest bench was run once on the schematics, on 2026-12-25,
at the crossings of process, supply, temperature and passives that the
five sign-off corners leave out. The offset bench was not run here.
Every row of the bench is listed, with its status as the sign-off
command judged it at that crossing.

1 Crossings
===========

The crossings are given below.

.. list-table::
   :header-rows: 1

   * - crossing
     - corner and setting
     - what it crosses
   * - ss_1v62_85c
     - ss_cold temp=85
     - slow devices hot at low supply
   * - ss_1v98_m40c
     - ss_cold vdd=1.98
     - slow devices cold at high supply
   * - ff_1v62_85c
     - ff_hot vdd=1.62
     - fast devices hot at low supply
   * - sf_1v62_85c
     - sf_cold temp=85
     - fast NMOS, slow PMOS, hot at low supply
   * - fs_1v62_85c
     - fs_cold temp=85
     - slow NMOS, fast PMOS, hot at low supply
   * - ss_cold_low_rc
     - ss_cold_low_rc
     - slow devices with low resistors and capacitors
   * - ff_hot_high_rc
     - ff_hot_high_rc
     - fast devices with high resistors and capacitors

2 Results
=========

The rows at each crossing are given below.

.. list-table::
   :header-rows: 1

   * - crossing
     - bench
     - row
     - status
     - figure
   * - ss_1v62_85c
     - cell
     - cell_read_current
     - measured
     - 10.9545 uA (no limit)
   * - ss_1v62_85c
     - cell
     - cell_leakage
     - measured
     - 0.0290625 nA (no limit)
   * - ss_1v62_85c
     - cell
     - load_to_cell
     - met
     - 1.38749 x (at least 1.2, at most 1.5)
   * - ss_1v62_85c
     - conveyor
     - conveyor_stability
     - met
     - 6647.85 ohm (at least 0)
   * - ss_1v62_85c
     - conveyor
     - p1_saturation
     - met
     - 171.131 mV (at least 0)
   * - ss_1v62_85c
     - conveyor
     - p2_saturation
     - met
     - 288.019 mV (at least 0)
   * - ss_1v62_85c
     - conveyor
     - n1_saturation
     - met
     - 419.625 mV (at least 0)
   * - ss_1v62_85c
     - conveyor
     - load_saturation
     - met
     - 533.926 mV (at least 0)
   * - ss_1v62_85c
     - conveyor
     - conveyor_balance
     - met
     - 3898.9 ohm (at least 0)
   * - ss_1v62_85c
     - delay
     - delay
     - missed
     - 1.567 ns (at most 1.5)
   * - ss_1v62_85c
     - delay
     - delay_stretch
     - missed
     - 1.567 ns (at most 1)
   * - ss_1v62_85c
     - wake
     - wake
     - met
     - 5.8733 ns (at most 10)
   * - ss_1v62_85c
     - wake
     - rail_collapsed_at_wake
     - met
     - -0.048 mV (at least -100, at most 100)
   * - ss_1v62_85c
     - wake
     - vvdd_rise
     - met
     - 1.205 ns (at most 2)
   * - ss_1v62_85c
     - wake
     - bias_settled_at_wake
     - missed
     - 22.569 mV (at most 4)
   * - ss_1v62_85c
     - sleep
     - sleep_current
     - met
     - 1.00399 nA (at most 50)
   * - ss_1v62_85c
     - read
     - function_typical
     - met
     - 32 reads (at least 32)
   * - ss_1v62_85c
     - read
     - function
     - met
     - 32 reads (at least 32)
   * - ss_1v62_85c
     - read
     - bitline_difference
     - missed
     - 139.974 mV (at most 50)
   * - ss_1v98_m40c
     - cell
     - cell_read_current
     - measured
     - 30.0315 uA (no limit)
   * - ss_1v98_m40c
     - cell
     - cell_leakage
     - measured
     - 0.0202963 nA (no limit)
   * - ss_1v98_m40c
     - cell
     - load_to_cell
     - met
     - 1.35019 x (at least 1.2, at most 1.5)
   * - ss_1v98_m40c
     - conveyor
     - conveyor_stability
     - met
     - 2751.5 ohm (at least 0)
   * - ss_1v98_m40c
     - conveyor
     - p1_saturation
     - met
     - 431.283 mV (at least 0)
   * - ss_1v98_m40c
     - conveyor
     - p2_saturation
     - met
     - 618.014 mV (at least 0)
   * - ss_1v98_m40c
     - conveyor
     - n1_saturation
     - met
     - 566.708 mV (at least 0)
   * - ss_1v98_m40c
     - conveyor
     - load_saturation
     - met
     - 431.349 mV (at least 0)
   * - ss_1v98_m40c
     - conveyor
     - conveyor_balance
     - met
     - 1424 ohm (at least 0)
   * - ss_1v98_m40c
     - delay
     - delay
     - met
     - 0.5405 ns (at most 1.5)
   * - ss_1v98_m40c
     - delay
     - delay_stretch
     - met
     - 0.5405 ns (at most 1)
   * - ss_1v98_m40c
     - wake
     - wake
     - met
     - 5.4376 ns (at most 10)
   * - ss_1v98_m40c
     - wake
     - rail_collapsed_at_wake
     - met
     - -0.044 mV (at least -100, at most 100)
   * - ss_1v98_m40c
     - wake
     - vvdd_rise
     - met
     - 0.7221 ns (at most 2)
   * - ss_1v98_m40c
     - wake
     - bias_settled_at_wake
     - missed
     - 43.606 mV (at most 4)
   * - ss_1v98_m40c
     - sleep
     - sleep_current
     - met
     - 0.205944 nA (at most 50)
   * - ss_1v98_m40c
     - read
     - function_typical
     - met
     - 32 reads (at least 32)
   * - ss_1v98_m40c
     - read
     - function
     - met
     - 32 reads (at least 32)
   * - ss_1v98_m40c
     - read
     - bitline_difference
     - missed
     - 123.392 mV (at most 50)
   * - ff_1v62_85c
     - cell
     - cell_read_current
     - measured
     - 13.1208 uA (no limit)
   * - ff_1v62_85c
     - cell
     - cell_leakage
     - measured
     - 0.0453136 nA (no limit)
   * - ff_1v62_85c
     - cell
     - load_to_cell
     - met
     - 1.3623 x (at least 1.2, at most 1.5)
   * - ff_1v62_85c
     - conveyor
     - conveyor_stability
     - met
     - 9134 ohm (at least 0)
   * - ff_1v62_85c
     - conveyor
     - p1_saturation
     - missed
     - -26.8118 mV (at least 0)
   * - ff_1v62_85c
     - conveyor
     - p2_saturation
     - met
     - 107.201 mV (at least 0)
   * - ff_1v62_85c
     - conveyor
     - n1_saturation
     - met
     - 378.918 mV (at least 0)
   * - ff_1v62_85c
     - conveyor
     - load_saturation
     - met
     - 666.737 mV (at least 0)
   * - ff_1v62_85c
     - conveyor
     - conveyor_balance
     - met
     - 4923.75 ohm (at least 0)
   * - ff_1v62_85c
     - delay
     - delay
     - met
     - 1.0857 ns (at most 1.5)
   * - ff_1v62_85c
     - delay
     - delay_stretch
     - missed
     - 1.0857 ns (at most 1)
   * - ff_1v62_85c
     - wake
     - wake
     - met
     - 5.5843 ns (at most 10)
   * - ff_1v62_85c
     - wake
     - rail_collapsed_at_wake
     - met
     - -0.046 mV (at least -100, at most 100)
   * - ff_1v62_85c
     - wake
     - vvdd_rise
     - met
     - 0.9907 ns (at most 2)
   * - ff_1v62_85c
     - wake
     - bias_settled_at_wake
     - missed
     - 77.2 mV (at most 4)
   * - ff_1v62_85c
     - sleep
     - sleep_current
     - met
     - 21.904 nA (at most 50)
   * - ff_1v62_85c
     - read
     - function_typical
     - met
     - 32 reads (at least 32)
   * - ff_1v62_85c
     - read
     - function
     - met
     - 32 reads (at least 32)
   * - ff_1v62_85c
     - read
     - bitline_difference
     - missed
     - 99.01 mV (at most 50)
   * - sf_1v62_85c
     - cell
     - cell_read_current
     - measured
     - 14.0798 uA (no limit)
   * - sf_1v62_85c
     - cell
     - cell_leakage
     - measured
     - 0.0692685 nA (no limit)
   * - sf_1v62_85c
     - cell
     - load_to_cell
     - met
     - 1.35212 x (at least 1.2, at most 1.5)
   * - sf_1v62_85c
     - conveyor
     - conveyor_stability
     - met
     - 5472.55 ohm (at least 0)
   * - sf_1v62_85c
     - conveyor
     - p1_saturation
     - met
     - 219.618 mV (at least 0)
   * - sf_1v62_85c
     - conveyor
     - p2_saturation
     - met
     - 348.77 mV (at least 0)
   * - sf_1v62_85c
     - conveyor
     - n1_saturation
     - met
     - 366.242 mV (at least 0)
   * - sf_1v62_85c
     - conveyor
     - load_saturation
     - met
     - 497.726 mV (at least 0)
   * - sf_1v62_85c
     - conveyor
     - conveyor_balance
     - met
     - 3227.05 ohm (at least 0)
   * - sf_1v62_85c
     - delay
     - delay
     - met
     - 1.2113 ns (at most 1.5)
   * - sf_1v62_85c
     - delay
     - delay_stretch
     - missed
     - 1.2113 ns (at most 1)
   * - sf_1v62_85c
     - wake
     - wake
     - met
     - 5.6863 ns (at most 10)
   * - sf_1v62_85c
     - wake
     - rail_collapsed_at_wake
     - met
     - -0.04 mV (at least -100, at most 100)
   * - sf_1v62_85c
     - wake
     - vvdd_rise
     - met
     - 1.1197 ns (at most 2)
   * - sf_1v62_85c
     - wake
     - bias_settled_at_wake
     - missed
     - 7.269 mV (at most 4)
   * - sf_1v62_85c
     - sleep
     - sleep_current
     - met
     - 2.011 nA (at most 50)
   * - sf_1v62_85c
     - read
     - function_typical
     - met
     - 32 reads (at least 32)
   * - sf_1v62_85c
     - read
     - function
     - met
     - 32 reads (at least 32)
   * - sf_1v62_85c
     - read
     - bitline_difference
     - missed
     - 125.731 mV (at most 50)
   * - fs_1v62_85c
     - cell
     - cell_read_current
     - measured
     - 10.5986 uA (no limit)
   * - fs_1v62_85c
     - cell
     - cell_leakage
     - measured
     - 0.0207398 nA (no limit)
   * - fs_1v62_85c
     - cell
     - load_to_cell
     - met
     - 1.39889 x (at least 1.2, at most 1.5)
   * - fs_1v62_85c
     - conveyor
     - conveyor_stability
     - met
     - 13145.5 ohm (at least 0)
   * - fs_1v62_85c
     - conveyor
     - p1_saturation
     - missed
     - -74.5264 mV (at least 0)
   * - fs_1v62_85c
     - conveyor
     - p2_saturation
     - met
     - 45.7295 mV (at least 0)
   * - fs_1v62_85c
     - conveyor
     - n1_saturation
     - met
     - 432.898 mV (at least 0)
   * - fs_1v62_85c
     - conveyor
     - load_saturation
     - met
     - 685.431 mV (at least 0)
   * - fs_1v62_85c
     - conveyor
     - conveyor_balance
     - met
     - 7211.65 ohm (at least 0)
   * - fs_1v62_85c
     - delay
     - delay
     - met
     - 1.3468 ns (at most 1.5)
   * - fs_1v62_85c
     - delay
     - delay_stretch
     - missed
     - 1.3468 ns (at most 1)
   * - fs_1v62_85c
     - wake
     - wake
     - met
     - 5.717 ns (at most 10)
   * - fs_1v62_85c
     - wake
     - rail_collapsed_at_wake
     - met
     - -0.053 mV (at least -100, at most 100)
   * - fs_1v62_85c
     - wake
     - vvdd_rise
     - met
     - 1.087 ns (at most 2)
   * - fs_1v62_85c
     - wake
     - bias_settled_at_wake
     - missed
     - 32.371 mV (at most 4)
   * - fs_1v62_85c
     - sleep
     - sleep_current
     - met
     - 13.7319 nA (at most 50)
   * - fs_1v62_85c
     - read
     - function_typical
     - met
     - 32 reads (at least 32)
   * - fs_1v62_85c
     - read
     - function
     - met
     - 32 reads (at least 32)
   * - fs_1v62_85c
     - read
     - bitline_difference
     - missed
     - 96.687 mV (at most 50)
   * - ss_cold_low_rc
     - cell
     - cell_read_current
     - measured
     - 17.7096 uA (no limit)
   * - ss_cold_low_rc
     - cell
     - cell_leakage
     - measured
     - 0.0183649 nA (no limit)
   * - ss_cold_low_rc
     - cell
     - load_to_cell
     - met
     - 1.31314 x (at least 1.2, at most 1.5)
   * - ss_cold_low_rc
     - conveyor
     - conveyor_stability
     - met
     - 4612 ohm (at least 0)
   * - ss_cold_low_rc
     - conveyor
     - p1_saturation
     - met
     - 451.491 mV (at least 0)
   * - ss_cold_low_rc
     - conveyor
     - p2_saturation
     - met
     - 554.516 mV (at least 0)
   * - ss_cold_low_rc
     - conveyor
     - n1_saturation
     - met
     - 543.07 mV (at least 0)
   * - ss_cold_low_rc
     - conveyor
     - load_saturation
     - met
     - 240.7 mV (at least 0)
   * - ss_cold_low_rc
     - conveyor
     - conveyor_balance
     - met
     - 2160 ohm (at least 0)
   * - ss_cold_low_rc
     - delay
     - delay
     - met
     - 1.1377 ns (at most 1.5)
   * - ss_cold_low_rc
     - delay
     - delay_stretch
     - missed
     - 1.1377 ns (at most 1)
   * - ss_cold_low_rc
     - wake
     - wake
     - met
     - 5.72 ns (at most 10)
   * - ss_cold_low_rc
     - wake
     - rail_collapsed_at_wake
     - met
     - -0.038 mV (at least -100, at most 100)
   * - ss_cold_low_rc
     - wake
     - vvdd_rise
     - met
     - 1.1703 ns (at most 2)
   * - ss_cold_low_rc
     - wake
     - bias_settled_at_wake
     - missed
     - 4.644 mV (at most 4)
   * - ss_cold_low_rc
     - sleep
     - sleep_current
     - met
     - 0.141975 nA (at most 50)
   * - ss_cold_low_rc
     - read
     - function_typical
     - met
     - 32 reads (at least 32)
   * - ss_cold_low_rc
     - read
     - function
     - met
     - 32 reads (at least 32)
   * - ss_cold_low_rc
     - read
     - bitline_difference
     - missed
     - 163.079 mV (at most 50)
   * - ff_hot_high_rc
     - cell
     - cell_read_current
     - measured
     - 19.2232 uA (no limit)
   * - ff_hot_high_rc
     - cell
     - cell_leakage
     - measured
     - 0.0470263 nA (no limit)
   * - ff_hot_high_rc
     - cell
     - load_to_cell
     - met
     - 1.29358 x (at least 1.2, at most 1.5)
   * - ff_hot_high_rc
     - conveyor
     - conveyor_stability
     - met
     - 8661.45 ohm (at least 0)
   * - ff_hot_high_rc
     - conveyor
     - p1_saturation
     - missed
     - -59.2042 mV (at least 0)
   * - ff_hot_high_rc
     - conveyor
     - p2_saturation
     - met
     - 156.533 mV (at least 0)
   * - ff_hot_high_rc
     - conveyor
     - n1_saturation
     - met
     - 399.864 mV (at least 0)
   * - ff_hot_high_rc
     - conveyor
     - load_saturation
     - met
     - 936.154 mV (at least 0)
   * - ff_hot_high_rc
     - conveyor
     - conveyor_balance
     - met
     - 4236.5 ohm (at least 0)
   * - ff_hot_high_rc
     - delay
     - delay
     - met
     - 0.7321 ns (at most 1.5)
   * - ff_hot_high_rc
     - delay
     - delay_stretch
     - met
     - 0.7321 ns (at most 1)
   * - ff_hot_high_rc
     - wake
     - wake
     - met
     - 5.4517 ns (at most 10)
   * - ff_hot_high_rc
     - wake
     - rail_collapsed_at_wake
     - met
     - -0.019 mV (at least -100, at most 100)
   * - ff_hot_high_rc
     - wake
     - vvdd_rise
     - met
     - 0.7197 ns (at most 2)
   * - ff_hot_high_rc
     - wake
     - bias_settled_at_wake
     - missed
     - 113.39 mV (at most 4)
   * - ff_hot_high_rc
     - sleep
     - sleep_current
     - met
     - 38.7085 nA (at most 50)
   * - ff_hot_high_rc
     - read
     - function_typical
     - met
     - 32 reads (at least 32)
   * - ff_hot_high_rc
     - read
     - function
     - met
     - 32 reads (at least 32)
   * - ff_hot_high_rc
     - read
     - bitline_difference
     - missed
     - 134.814 mV (at most 50)

3 Figures
=========

The figures that each bench printed are given below.

::

   ss_1v62_85c     cell ss_cold temp=85.0: vsense=0.79535, ila1=5.0664e-06, ila2=5.0664e-06, ila3=5.0664e-06, iread=-1.0954e-05, ileak=-2.9063e-11, read_ua=10.954, leak15_na=0.029063, load_ua=15.199, load_ratio=1.3875, sense_level_mv=795.35
   ss_1v62_85c     conveyor ss_cold temp=85.0: pos_rbl=0.81672, pos_rblb=0.7782, neg_rbl=0.82539, neg_rblb=0.80017, rin_ohm=6647.9, p1_vds=0.27342, p1_sat=0.10229, p2_vds=0.35542, p2_sat=0.067404, n1_vds=0.4827, n1_sat=0.063078, n2_vds=0.41697, n2_sat=0.054311, la_vds=0.68892, la_sat=0.15499, lb_vds=0.70091, lb_sat=0.15502, p1_id=1.5382e-05, p2_id=4.2706e-06, p1_sat_margin_mv=171.13, p2_sat_margin_mv=288.02, n1_sat_margin_mv=419.62, n2_sat_margin_mv=362.66, load_bl_sat_margin_mv=533.93, load_blb_sat_margin_mv=545.89, p1_current_ua=15.382, p2_current_ua=4.2706, bal_pos_rbl=0.90231, bal_pos_rblb=0.89841, bal_neg_rbl=0.89841 and 5 more
   ss_1v62_85c     delay ss_cold temp=85.0: sen_to_dout_ns=1.567
   ss_1v62_85c     wake ss_cold temp=85.0: wait_cycles=0, sleep_to_dout_ns=5.8733, vvdd_at_wake_mv=-0.048, vvdd_rise_ns=1.205, vb_step_mv=22.569
   ss_1v62_85c     sleep ss_cold temp=85.0: iavg=1.004e-09, ivdd=-2.5142e-10, ivdda=-9.4791e-10, iarray=1.9534e-10, vvdd=7.0689e-05, current_na=1.004, array_na=0.19534
   ss_1v62_85c     read ss_cold temp=85.0: correct_reads=32, reads_seen=32, bl_diff_mv=139.97
   ss_1v98_m40c    cell ss_cold vdd=1.98: vsense=1.2684, ila1=1.3516e-05, ila2=1.3516e-05, ila3=1.3516e-05, iread=-3.0031e-05, ileak=-2.0296e-11, read_ua=30.032, leak15_na=0.020296, load_ua=40.548, load_ratio=1.3502, sense_level_mv=1268.4
   ss_1v98_m40c    conveyor ss_cold vdd=1.98: pos_rbl=1.2972, pos_rblb=1.2611, neg_rbl=1.2997, neg_rblb=1.2691, rin_ohm=2751.5, p1_vds=0.51825, p1_sat=0.08697, p2_vds=0.66649, p2_sat=0.048474, n1_vds=0.6166, n1_sat=0.049895, n2_vds=0.55575, n2_sat=0.03833, la_vds=0.62262, la_sat=0.19127, lb_vds=0.65558, lb_sat=0.19137, p1_id=4.0548e-05, p2_id=1.0662e-05, p1_sat_margin_mv=431.28, p2_sat_margin_mv=618.01, n1_sat_margin_mv=566.71, n2_sat_margin_mv=517.42, load_bl_sat_margin_mv=431.35, load_blb_sat_margin_mv=464.21, p1_current_ua=40.548, p2_current_ua=10.662, bal_pos_rbl=1.4094, bal_pos_rblb=1.408, bal_neg_rbl=1.408 and 5 more
   ss_1v98_m40c    delay ss_cold vdd=1.98: sen_to_dout_ns=0.5405
   ss_1v98_m40c    wake ss_cold vdd=1.98: wait_cycles=0, sleep_to_dout_ns=5.4376, vvdd_at_wake_mv=-0.044, vvdd_rise_ns=0.7221, vb_step_mv=43.606
   ss_1v98_m40c    sleep ss_cold vdd=1.98: iavg=2.0594e-10, ivdd=-9.1416e-11, ivdda=-3.2788e-10, iarray=2.1336e-10, vvdd=8.3262e-05, current_na=0.20594, array_na=0.21336
   ss_1v98_m40c    read ss_cold vdd=1.98: correct_reads=32, reads_seen=32, bl_diff_mv=123.39
   ff_1v62_85c     cell ff_hot vdd=1.62: vsense=0.57854, ila1=5.9581e-06, ila2=5.9581e-06, ila3=5.9581e-06, iread=-1.3121e-05, ileak=-4.5314e-11, read_ua=13.121, leak15_na=0.045314, load_ua=17.874, load_ratio=1.3623, sense_level_mv=578.54
   ff_1v62_85c     conveyor ff_hot vdd=1.62: pos_rbl=0.62659, pos_rblb=0.56111, neg_rbl=0.62763, neg_rblb=0.58042, rin_ohm=9134, p1_vds=0.11746, p1_sat=0.14427, p2_vds=0.18587, p2_sat=0.078672, n1_vds=0.44459, n1_sat=0.06567, n2_vds=0.37062, n2_sat=0.054628, la_vds=0.82715, la_sat=0.16041, lb_vds=0.84088, lb_sat=0.16045, p1_id=2.0018e-05, p2_id=4.7601e-06, p1_sat_margin_mv=-26.812, p2_sat_margin_mv=107.2, n1_sat_margin_mv=378.92, n2_sat_margin_mv=315.99, load_bl_sat_margin_mv=666.74, load_blb_sat_margin_mv=680.43, p1_current_ua=20.018, p2_current_ua=4.7601, bal_pos_rbl=0.68413, bal_pos_rblb=0.67921, bal_neg_rbl=0.67911 and 5 more
   ff_1v62_85c     delay ff_hot vdd=1.62: sen_to_dout_ns=1.0857
   ff_1v62_85c     wake ff_hot vdd=1.62: wait_cycles=0, sleep_to_dout_ns=5.5843, vvdd_at_wake_mv=-0.046, vvdd_rise_ns=0.9907, vb_step_mv=77.2
   ff_1v62_85c     sleep ff_hot vdd=1.62: iavg=2.1904e-08, ivdd=-6.3035e-10, ivdda=-2.1878e-08, iarray=6.0441e-10, vvdd=7.1364e-05, current_na=21.904, array_na=0.60441
   ff_1v62_85c     read ff_hot vdd=1.62: correct_reads=32, reads_seen=32, bl_diff_mv=99.01
   sf_1v62_85c     cell sf_cold temp=85.0: vsense=0.80125, ila1=6.3459e-06, ila2=6.3459e-06, ila3=6.3459e-06, iread=-1.408e-05, ileak=-6.9268e-11, read_ua=14.08, leak15_na=0.069268, load_ua=19.038, load_ratio=1.3521, sense_level_mv=801.25
   sf_1v62_85c     conveyor sf_cold temp=85.0: pos_rbl=0.82452, pos_rblb=0.78489, neg_rbl=0.83215, neg_rblb=0.80346, rin_ohm=5472.6, p1_vds=0.32306, p1_sat=0.10344, p2_vds=0.41513, p2_sat=0.066355, n1_vds=0.43211, n1_sat=0.065864, n2_vds=0.36125, n2_sat=0.05501, la_vds=0.66556, la_sat=0.16783, lb_vds=0.67843, lb_sat=0.16786, p1_id=1.9397e-05, p2_id=4.9756e-06, p1_sat_margin_mv=219.62, p2_sat_margin_mv=348.77, n1_sat_margin_mv=366.24, n2_sat_margin_mv=306.24, load_bl_sat_margin_mv=497.73, load_blb_sat_margin_mv=510.56, p1_current_ua=19.397, p2_current_ua=4.9756, bal_pos_rbl=0.91522, bal_pos_rblb=0.91199, bal_neg_rbl=0.91193 and 5 more
   sf_1v62_85c     delay sf_cold temp=85.0: sen_to_dout_ns=1.2113
   sf_1v62_85c     wake sf_cold temp=85.0: wait_cycles=0, sleep_to_dout_ns=5.6863, vvdd_at_wake_mv=-0.04, vvdd_rise_ns=1.1197, vb_step_mv=7.269
   sf_1v62_85c     sleep sf_cold temp=85.0: iavg=2.011e-09, ivdd=-6.6279e-10, ivdda=-1.9345e-09, iarray=5.8625e-10, vvdd=6.8996e-05, current_na=2.011, array_na=0.58625
   sf_1v62_85c     read sf_cold temp=85.0: correct_reads=32, reads_seen=32, bl_diff_mv=125.73
   fs_1v62_85c     cell fs_cold temp=85.0: vsense=0.57835, ila1=4.9421e-06, ila2=4.9421e-06, ila3=4.9421e-06, iread=-1.0599e-05, ileak=-2.074e-11, read_ua=10.599, leak15_na=0.02074, load_ua=14.826, load_ratio=1.3989, sense_level_mv=578.35
   fs_1v62_85c     conveyor fs_cold temp=85.0: pos_rbl=0.63892, pos_rblb=0.56047, neg_rbl=0.63541, neg_rblb=0.58326, rin_ohm=13146, p1_vds=0.080394, p1_sat=0.15492, p2_vds=0.12903, p2_sat=0.083297, n1_vds=0.49597, n1_sat=0.063077, n2_vds=0.42809, n2_sat=0.054124, la_vds=0.83626, la_sat=0.15083, lb_vds=0.84862, lb_sat=0.15086, p1_id=1.6092e-05, p2_id=4.2437e-06, p1_sat_margin_mv=-74.526, p2_sat_margin_mv=45.73, n1_sat_margin_mv=432.9, n2_sat_margin_mv=373.97, load_bl_sat_margin_mv=685.43, load_blb_sat_margin_mv=697.76, p1_current_ua=16.092, p2_current_ua=4.2437, bal_pos_rbl=0.6841, bal_pos_rblb=0.67689, bal_neg_rbl=0.67689 and 5 more
   fs_1v62_85c     delay fs_cold temp=85.0: sen_to_dout_ns=1.3468
   fs_1v62_85c     wake fs_cold temp=85.0: wait_cycles=0, sleep_to_dout_ns=5.717, vvdd_at_wake_mv=-0.053, vvdd_rise_ns=1.087, vb_step_mv=32.371
   fs_1v62_85c     sleep fs_cold temp=85.0: iavg=1.3732e-08, ivdd=-3.3561e-10, ivdda=-1.3583e-08, iarray=1.8696e-10, vvdd=6.6931e-05, current_na=13.732, array_na=0.18696
   fs_1v62_85c     read fs_cold temp=85.0: correct_reads=32, reads_seen=32, bl_diff_mv=96.687
   ss_cold_low_rc  cell ss_cold_low_rc: vsense=1.1477, ila1=7.7517e-06, ila2=7.7517e-06, ila3=7.7517e-06, iread=-1.771e-05, ileak=-1.8365e-11, read_ua=17.71, leak15_na=0.018365, load_ua=23.255, load_ratio=1.3131, sense_level_mv=1147.7
   ss_cold_low_rc  conveyor ss_cold_low_rc: pos_rbl=1.1743, pos_rblb=1.1376, neg_rbl=1.1798, neg_rblb=1.1523, rin_ohm=4612, p1_vds=0.51948, p1_sat=0.067992, p2_vds=0.59693, p2_sat=0.04241, n1_vds=0.58683, n1_sat=0.043758, n2_vds=0.53149, n2_sat=0.035739, la_vds=0.3914, la_sat=0.1507, lb_vds=0.41746, lb_sat=0.15077, p1_id=2.3255e-05, p2_id=5.6404e-06, p1_sat_margin_mv=451.49, p2_sat_margin_mv=554.52, n1_sat_margin_mv=543.07, n2_sat_margin_mv=495.75, load_bl_sat_margin_mv=240.7, load_blb_sat_margin_mv=266.69, p1_current_ua=23.255, p2_current_ua=5.6404, bal_pos_rbl=1.2537, bal_pos_rblb=1.2515, bal_neg_rbl=1.2515 and 5 more
   ss_cold_low_rc  delay ss_cold_low_rc: sen_to_dout_ns=1.1377
   ss_cold_low_rc  wake ss_cold_low_rc: wait_cycles=0, sleep_to_dout_ns=5.72, vvdd_at_wake_mv=-0.038, vvdd_rise_ns=1.1703, vb_step_mv=4.644
   ss_cold_low_rc  sleep ss_cold_low_rc: iavg=1.4197e-10, ivdd=-5.918e-11, ivdda=-2.1737e-10, iarray=1.3458e-10, vvdd=4.0805e-05, current_na=0.14197, array_na=0.13458
   ss_cold_low_rc  read ss_cold_low_rc: correct_reads=32, reads_seen=32, bl_diff_mv=163.08
   ff_hot_high_rc  cell ff_hot_high_rc: vsense=0.64709, ila1=8.2889e-06, ila2=8.2889e-06, ila3=8.2889e-06, iread=-1.9223e-05, ileak=-4.7026e-11, read_ua=19.223, leak15_na=0.047026, load_ua=24.867, load_ratio=1.2936, sense_level_mv=647.09
   ff_hot_high_rc  conveyor ff_hot_high_rc: pos_rbl=0.71972, pos_rblb=0.63168, neg_rbl=0.71875, neg_rblb=0.64803, rin_ohm=8661.5, p1_vds=0.11608, p1_sat=0.17529, p2_vds=0.23645, p2_sat=0.079917, n1_vds=0.47161, n1_sat=0.071743, n2_vds=0.37967, n2_sat=0.055426, la_vds=1.1188, la_sat=0.18262, lb_vds=1.145, lb_sat=0.1827, p1_id=3.0461e-05, p2_id=5.6684e-06, p1_sat_margin_mv=-59.204, p2_sat_margin_mv=156.53, n1_sat_margin_mv=399.86, n2_sat_margin_mv=324.25, load_bl_sat_margin_mv=936.15, load_blb_sat_margin_mv=962.32, p1_current_ua=30.461, p2_current_ua=5.6684, bal_pos_rbl=0.77801, bal_pos_rblb=0.77377, bal_neg_rbl=0.77372 and 5 more
   ff_hot_high_rc  delay ff_hot_high_rc: sen_to_dout_ns=0.7321
   ff_hot_high_rc  wake ff_hot_high_rc: wait_cycles=0, sleep_to_dout_ns=5.4517, vvdd_at_wake_mv=-0.019, vvdd_rise_ns=0.7197, vb_step_mv=113.39
   ff_hot_high_rc  sleep ff_hot_high_rc: iavg=3.8709e-08, ivdd=-7.981e-10, ivdda=-3.8714e-08, iarray=8.0308e-10, vvdd=0.00012131, current_na=38.709, array_na=0.80308
   ff_hot_high_rc  read ff_hot_high_rc: correct_reads=32, reads_seen=32, bl_diff_mv=134.81
