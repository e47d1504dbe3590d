Corner crossings
================

The sign-off corners pair slow MOS with the cold end and the low supply, and fast MOS with the
hot end and the high supply. The crossings below take the other combinations that the
specification's ranges allow, and set the passives against the transistors. Each block's shortest
bench runs once at every crossing and the pedestal runs 5 fixed-seed mismatch samples. These runs
are made outside CI. The runs take core from the extraction of its layout, and every other cell from its schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - vdd (V)
     - vddd (V)
     - Temperature (C)
   * - ss_hot
     - ss
     - wcs
     - 3
     - 1.08
     - 85
   * - ff_cold
     - ff
     - bcs
     - 3.6
     - 1.32
     - -20
   * - ff_hot_low
     - ff
     - bcs
     - 3
     - 1.08
     - 85
   * - ss_bcs
     - ss
     - bcs
     - 3
     - 1.08
     - -20
   * - ff_wcs
     - ff
     - wcs
     - 3.6
     - 1.32
     - 85
   * - sf
     - sf
     - typical
     - 3.3
     - 1.2
     - 27
   * - fs
     - fs
     - typical
     - 3.3
     - 1.2
     - 27

Each cell holds the figure as its bench printed it, or its range over the samples. Where the
figure has a row in the sign-off configuration, the Limit column gives the row's bound and the
cell ends with signoff's verdict at that crossing. A run that gave no figures is marked failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - sf
     - fs
   * - ``startup.start_us``
     - at most 2 us
     - 0.2662, met
     - 0.1817, met
     - 0.2169, met
     - 0.2341, met
     - 0.2019, met
     - 0.2111, met
     - 0.219, met
   * - ``startup.ramp_us``
     - at most 2 us
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - ``startup.bias_ua``
     -
     - 5.402
     - 5.396
     - 7.132
     - 5.669
     - 5.156
     - 5.331
     - 5.195
   * - ``startup.supply_sensitivity_pct_per_v``
     -
     - 0.3204
     - 0.495
     - 0.3178
     - 0.3427
     - 0.4826
     - 0.4276
     - 0.3978
   * - ``stab_in.stab_in_0_pm_deg``
     -
     - 70.34
     - 65.33
     - 66.67
     - 65.5
     - 70.32
     - 68.02
     - 67.96
   * - ``stab_in.stab_in_0_unity_mhz``
     -
     - 4.561
     - 7.245
     - 6.747
     - 7.092
     - 4.64
     - 5.723
     - 5.735
   * - ``stab_in.stab_in_1_pm_deg``
     -
     - 76.17
     - 71.99
     - 72.04
     - 71.87
     - 76.44
     - 74.35
     - 74.43
   * - ``stab_in.stab_in_1_unity_mhz``
     -
     - 4.706
     - 7.617
     - 7.003
     - 7.42
     - 4.813
     - 5.966
     - 5.985
   * - ``stab_in.stab_in_2_pm_deg``
     -
     - 78.79
     - 75.27
     - 74.9
     - 75.03
     - 79.17
     - 77.32
     - 77.42
   * - ``stab_in.stab_in_2_unity_mhz``
     -
     - 4.742
     - 7.764
     - 7.102
     - 7.541
     - 4.874
     - 6.055
     - 6.076
   * - ``stab_in.stab_in_3_pm_deg``
     -
     - 80.32
     - 77.3
     - 76.72
     - 76.98
     - 80.81
     - 79.12
     - 79.23
   * - ``stab_in.stab_in_3_unity_mhz``
     -
     - 4.734
     - 7.841
     - 7.139
     - 7.593
     - 4.898
     - 6.098
     - 6.12
   * - ``stab_in.pm_deg``
     - at least 60 deg
     - 70.34, met
     - 65.33, met
     - 66.67, met
     - 65.5, met
     - 70.32, met
     - 68.02, met
     - 67.96, met
   * - ``inmove.move_mv``
     - at most 20 mV
     - 1.15, met
     - 0.8726, met
     - 0.9963, met
     - 0.9075, met
     - 1.099, met
     - 0.9827, met
     - 0.9763, met
   * - ``inmove.in_zero_v``
     -
     - 0.6852
     - 0.6645
     - 0.6128
     - 0.7627
     - 0.588
     - 0.705
     - 0.6559
   * - ``stab_mem.stab_mem_0_pm_deg``
     -
     - 87.62
     - 86.32
     - 86.44
     - 86.6
     - 87.37
     - 87
     - 87.14
   * - ``stab_mem.stab_mem_0_unity_mhz``
     -
     - 9.099
     - 15.67
     - 13.61
     - 15.15
     - 9.259
     - 12.07
     - 11.57
   * - ``stab_mem.stab_mem_1_pm_deg``
     -
     - 87.44
     - 86.8
     - 86.11
     - 87.1
     - 86.82
     - 87.22
     - 87.45
   * - ``stab_mem.stab_mem_1_unity_mhz``
     -
     - 8.673
     - 15.5
     - 12.35
     - 15.04
     - 8.482
     - 11.79
     - 11.39
   * - ``stab_mem.stab_mem_2_pm_deg``
     -
     - 88.16
     - 86.95
     - 87.49
     - 87.18
     - 88.11
     - 87.56
     - 87.67
   * - ``stab_mem.stab_mem_2_unity_mhz``
     -
     - 8.633
     - 15.43
     - 12.3
     - 14.97
     - 8.436
     - 11.74
     - 11.34
   * - ``stab_mem.stab_mem_3_pm_deg``
     -
     - 88.15
     - 86.95
     - 87.48
     - 87.18
     - 88.11
     - 87.56
     - 87.67
   * - ``stab_mem.stab_mem_3_unity_mhz``
     -
     - 8.635
     - 15.43
     - 12.3
     - 14.98
     - 8.437
     - 11.74
     - 11.35
   * - ``stab_mem.pm_deg``
     - at least 60 deg
     - 87.44, met
     - 86.32, met
     - 86.11, met
     - 86.6, met
     - 86.82, met
     - 87, met
     - 87.14, met
   * - ``stab_sample.stab_sample_0_pm_deg``
     -
     - 88.72
     - 88.58
     - 88.26
     - 88.53
     - 88.7
     - 88.61
     - 88.74
   * - ``stab_sample.stab_sample_0_unity_mhz``
     -
     - 1.807
     - 2.867
     - 2.487
     - 2.797
     - 1.822
     - 2.304
     - 2.224
   * - ``stab_sample.stab_sample_1_pm_deg``
     -
     - 88
     - 88.34
     - 87.2
     - 88.32
     - 87.56
     - 88.23
     - 88.43
   * - ``stab_sample.stab_sample_1_unity_mhz``
     -
     - 2.179
     - 3.805
     - 2.503
     - 3.694
     - 2.025
     - 2.971
     - 2.941
   * - ``stab_sample.pm_deg``
     - at least 60 deg
     - 88, met
     - 88.34, met
     - 87.2, met
     - 88.32, met
     - 87.56, met
     - 88.23, met
     - 88.43, met
   * - ``stab_tia.stab_tia_0_pm_deg``
     -
     - 82.69
     - 76.3
     - 74.99
     - 75.4
     - 83.04
     - 80.17
     - 78.75
   * - ``stab_tia.stab_tia_0_unity_mhz``
     -
     - 3.128
     - 4.335
     - 4.032
     - 3.979
     - 3.509
     - 3.785
     - 3.641
   * - ``stab_tia.stab_tia_1_pm_deg``
     -
     - 85.03
     - 78.97
     - 76.83
     - 78.14
     - 85.35
     - 82.77
     - 81.63
   * - ``stab_tia.stab_tia_1_unity_mhz``
     -
     - 3.45
     - 4.677
     - 4.29
     - 4.282
     - 3.863
     - 4.126
     - 3.97
   * - ``stab_tia.stab_tia_2_pm_deg``
     -
     - 86.79
     - 80.98
     - 78.44
     - 80.22
     - 86.95
     - 84.63
     - 83.62
   * - ``stab_tia.stab_tia_2_unity_mhz``
     -
     - 3.705
     - 4.979
     - 4.498
     - 4.543
     - 4.159
     - 4.423
     - 4.256
   * - ``stab_tia.stab_tia_3_pm_deg``
     -
     - 89.55
     - 82.96
     - 79.9
     - 81.85
     - 93.57
     - 87.12
     - 85.77
   * - ``stab_tia.stab_tia_3_unity_mhz``
     -
     - 3.45
     - 5.038
     - 4.53
     - 4.708
     - 2.849
     - 4.267
     - 4.238
   * - ``stab_tia.pm_deg``
     - at least 60 deg
     - 82.69, met
     - 76.3, met
     - 74.99, met
     - 75.4, met
     - 83.04, met
     - 80.17, met
     - 78.75, met
   * - ``settle.settle_us``
     - at most 2 us
     - 1.284, met
     - 0.8241, met
     - 0.8398, met
     - 0.8256, met
     - 1.292, met
     - 1.04, met
     - 1.036, met
   * - ``settle.step_v``
     -
     - 1.097
     - 0.8822
     - 0.898
     - 0.8819
     - 1.097
     - 0.9869
     - 0.9867
   * - ``settle.x_sample_v``
     -
     - 1.236
     - 2.081
     - 1.258
     - 1.326
     - 1.978
     - 1.707
     - 1.643
   * - ``settle.out_min_hold_v``
     -
     - 1.059
     - 1.936
     - 1.039
     - 1.165
     - 1.838
     - 1.547
     - 1.494
   * - ``settle.mc_vds_sample_edge_v``
     -
     - 0.05266
     - 0.9533
     - 0.07146
     - 0.0646
     - 0.8228
     - 0.4236
     - 0.415
   * - ``settle.mc_vds_hold_edge_v``
     -
     - 0.2091
     - 1.133
     - 0.2719
     - 0.2511
     - 1.102
     - 0.6908
     - 0.685
   * - ``phases.gap_wake_sample_ns``
     -
     - 2.51
     - 1.264
     - 2.118
     - 1.821
     - 1.746
     - 1.731
     - 1.731
   * - ``phases.gap_sample_hold_ns``
     -
     - 2.45
     - 1.24
     - 2.073
     - 1.79
     - 1.707
     - 1.702
     - 1.695
   * - ``phases.gap_read_sample_ns``
     -
     - 2.488
     - 1.23
     - 2.086
     - 1.784
     - 1.706
     - 1.699
     - 1.698
   * - ``phases.gap_sample_hold_again_ns``
     -
     - 2.452
     - 1.24
     - 2.074
     - 1.79
     - 1.706
     - 1.702
     - 1.695
   * - ``phases.gap_min_ns``
     - at least 1 ns
     - 2.45, met
     - 1.23, met
     - 2.073, met
     - 1.784, met
     - 1.706, met
     - 1.699, met
     - 1.695, met
   * - ``phases.gap_max_ns``
     - at most 5 ns
     - 2.51, met
     - 1.264, met
     - 2.118, met
     - 1.821, met
     - 1.746, met
     - 1.731, met
     - 1.731, met
   * - ``phases.overlap_ns``
     - at most 0 ns
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
     - 0, met
   * - ``phases.overlap_count``
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phases.novddd_s0_closed``
     -
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``phases.novddd_s1_closed``
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phases.novddd_s2_closed``
     -
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``phases.novddd_pwr_on``
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phases.sleep_s0_closed``
     -
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``phases.sleep_s1_closed``
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phases.sleep_s2_closed``
     -
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``phases.sleep_pwr_on``
     -
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``phases.sleep_from_vdd_v``
     -
     - 0.9082
     - 0.8128
     - 0.7481
     - 0.9359
     - 0.7718
     - 0.8977
     - 0.8799
   * - ``phases.novddd_vdd_na``
     -
     - 0.4128
     - 0.4831
     - 2.009
     - 0.9894
     - 2.59
     - 0.3537
     - 0.255
   * - ``phases.vddd_rise_vdd_na``
     -
     - 975.8
     - 1843
     - 1127
     - 1045
     - 1653
     - 1374
     - 1295
   * - ``phases.sleep_vdd_na``
     -
     - 0.3834
     - 0.4625
     - 2.042
     - 0.8169
     - 2.705
     - 0.3253
     - 0.2169
   * - ``pedestal.pedestal_na``
     - at most 200 nA
     - 11.41 to 19.7, met
     - 10.56 to 22.06, met
     - 16.01 to 25.64, met
     - 16.2 to 27.6, met
     - 6.869 to 15.21, met
     - 10.17 to 20, met
     - 12.29 to 22.19, met
   * - ``pedestal.pedestal_signed_na``
     -
     - -19.7 to -11.41
     - -22.06 to -10.56
     - -25.64 to -16.01
     - -27.6 to -16.2
     - -15.21 to -6.869
     - -20 to -10.17
     - -22.19 to -12.29
   * - ``pedestal.rt_kohm``
     -
     - 55.07 to 55.27
     - 44.28 to 44.44
     - 45.08 to 45.24
     - 44.28 to 44.44
     - 55.07 to 55.27
     - 49.53 to 49.71
     - 49.53 to 49.71
   * - ``pedestal.x_sample_v``
     -
     - 1.233 to 1.255
     - 2.078 to 2.099
     - 1.253 to 1.283
     - 1.323 to 1.344
     - 1.973 to 1.998
     - 1.703 to 1.724
     - 1.64 to 1.661
   * - ``pedestal.g_sample_v``
     -
     - 1.233 to 1.255
     - 2.078 to 2.099
     - 1.253 to 1.283
     - 1.323 to 1.344
     - 1.973 to 1.998
     - 1.703 to 1.724
     - 1.64 to 1.661
   * - ``pedestal.x_step_v``
     -
     - 0.07339 to 0.1282
     - 0.05092 to 0.107
     - 0.1248 to 0.1785
     - 0.06364 to 0.1203
     - 0.04089 to 0.09313
     - 0.0625 to 0.1177
     - 0.04821 to 0.105
   * - ``pedestal.out_min_hold_v``
     -
     - 1.102 to 1.181
     - 1.97 to 2.047
     - 1.073 to 1.156
     - 1.2 to 1.279
     - 1.88 to 1.957
     - 1.584 to 1.661
     - 1.533 to 1.612
   * - ``pedestal.mc_vds_sample_edge_v``
     -
     - 0.05211 to 0.05803
     - 0.9563 to 1.053
     - 0.07085 to 0.0902
     - 0.06423 to 0.09966
     - 0.8248 to 0.9172
     - 0.425 to 0.5152
     - 0.4165 to 0.5069
   * - ``pedestal.mc_vds_hold_edge_v``
     -
     - 0.4202 to 0.5112
     - 1.308 to 1.395
     - 0.4641 to 0.5594
     - 0.4404 to 0.5318
     - 1.294 to 1.381
     - 0.8819 to 0.9714
     - 0.8799 to 0.9711

Run
---

.. list-table::
   :header-rows: 1

   * - Date
     - Revision
     - Command
   * - 2026-12-23
     - 13178ec
     - ``signoff sim crossings/crossings.toml startup stab_in inmove stab_mem stab_sample stab_tia settle phases --corner X -j 4 --out build/crossings/X/blocks, and pedestal --samples 5 into build/crossings/X/pedestal, for X in ss_hot ff_cold ff_hot_low ss_bcs ff_wcs sf fs``
