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
     - 1.7, met
     - 1.03, met
     - 1.098, met
     - 1.207, met
     - 1.474, met
     - 1.267, met
     - 1.381, met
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
     - 5.143
     - 5.096
     - 6.848
     - 5.331
     - 4.929
     - 5.047
     - 4.919
   * - ``startup.supply_sensitivity_pct_per_v``
     -
     - 1.068
     - 1.181
     - 0.8535
     - 0.9931
     - 1.16
     - 1.135
     - 1.094
   * - ``stab_in.stab_in_0_pm_deg``
     -
     - 69.84
     - 64.71
     - 66.24
     - 64.85
     - 69.84
     - 67.44
     - 67.37
   * - ``stab_in.stab_in_0_unity_mhz``
     -
     - 4.542
     - 7.201
     - 6.718
     - 7.044
     - 4.623
     - 5.695
     - 5.706
   * - ``stab_in.stab_in_1_pm_deg``
     -
     - 75.98
     - 71.75
     - 71.84
     - 71.61
     - 76.27
     - 74.12
     - 74.21
   * - ``stab_in.stab_in_1_unity_mhz``
     -
     - 4.696
     - 7.601
     - 6.987
     - 7.399
     - 4.808
     - 5.955
     - 5.974
   * - ``stab_in.stab_in_2_pm_deg``
     -
     - 78.68
     - 75.13
     - 74.78
     - 74.89
     - 79.08
     - 77.19
     - 77.3
   * - ``stab_in.stab_in_2_unity_mhz``
     -
     - 4.731
     - 7.755
     - 7.088
     - 7.525
     - 4.871
     - 6.049
     - 6.069
   * - ``stab_in.stab_in_3_pm_deg``
     -
     - 80.22
     - 77.21
     - 76.63
     - 76.88
     - 80.75
     - 79.03
     - 79.15
   * - ``stab_in.stab_in_3_unity_mhz``
     -
     - 4.72
     - 7.834
     - 7.123
     - 7.577
     - 4.897
     - 6.093
     - 6.116
   * - ``stab_in.pm_deg``
     - at least 60 deg
     - 69.84, met
     - 64.71, met
     - 66.24, met
     - 64.85, met
     - 69.84, met
     - 67.44, met
     - 67.37, met
   * - ``inmove.move_mv``
     - at most 20 mV
     - 1.17, met
     - 0.8885, met
     - 1.012, met
     - 0.9259, met
     - 1.115, met
     - 0.9998, met
     - 0.9933, met
   * - ``inmove.in_zero_v``
     -
     - 0.6853
     - 0.6646
     - 0.6128
     - 0.7627
     - 0.588
     - 0.705
     - 0.656
   * - ``stab_mem.stab_mem_0_pm_deg``
     -
     - 87.59
     - 86.26
     - 86.44
     - 86.54
     - 87.36
     - 86.96
     - 87.1
   * - ``stab_mem.stab_mem_0_unity_mhz``
     -
     - 9.107
     - 15.68
     - 13.67
     - 15.16
     - 9.276
     - 12.07
     - 11.58
   * - ``stab_mem.stab_mem_1_pm_deg``
     -
     - 87.47
     - 86.79
     - 86.14
     - 87.09
     - 86.86
     - 87.23
     - 87.45
   * - ``stab_mem.stab_mem_1_unity_mhz``
     -
     - 8.708
     - 15.52
     - 12.42
     - 15.05
     - 8.524
     - 11.82
     - 11.41
   * - ``stab_mem.stab_mem_2_pm_deg``
     -
     - 88.14
     - 86.93
     - 87.45
     - 87.16
     - 88.09
     - 87.54
     - 87.65
   * - ``stab_mem.stab_mem_2_unity_mhz``
     -
     - 8.67
     - 15.45
     - 12.37
     - 14.99
     - 8.478
     - 11.77
     - 11.36
   * - ``stab_mem.stab_mem_3_pm_deg``
     -
     - 88.13
     - 86.92
     - 87.45
     - 87.16
     - 88.08
     - 87.54
     - 87.65
   * - ``stab_mem.stab_mem_3_unity_mhz``
     -
     - 8.671
     - 15.45
     - 12.37
     - 14.99
     - 8.479
     - 11.77
     - 11.36
   * - ``stab_mem.pm_deg``
     - at least 60 deg
     - 87.47, met
     - 86.26, met
     - 86.14, met
     - 86.54, met
     - 86.86, met
     - 86.96, met
     - 87.1, met
   * - ``stab_sample.stab_sample_0_pm_deg``
     -
     - 88.74
     - 88.59
     - 88.3
     - 88.54
     - 88.73
     - 88.62
     - 88.75
   * - ``stab_sample.stab_sample_0_unity_mhz``
     -
     - 1.768
     - 2.791
     - 2.461
     - 2.718
     - 1.79
     - 2.245
     - 2.168
   * - ``stab_sample.stab_sample_1_pm_deg``
     -
     - 88.06
     - 88.36
     - 87.26
     - 88.34
     - 87.61
     - 88.26
     - 88.46
   * - ``stab_sample.stab_sample_1_unity_mhz``
     -
     - 2.177
     - 3.765
     - 2.515
     - 3.647
     - 2.031
     - 2.951
     - 2.916
   * - ``stab_sample.pm_deg``
     - at least 60 deg
     - 88.06, met
     - 88.36, met
     - 87.26, met
     - 88.34, met
     - 87.61, met
     - 88.26, met
     - 88.46, met
   * - ``stab_tia.stab_tia_0_pm_deg``
     -
     - 81.78
     - 75.26
     - 74.23
     - 74.12
     - 82.37
     - 79.25
     - 77.69
   * - ``stab_tia.stab_tia_0_unity_mhz``
     -
     - 2.944
     - 4.079
     - 3.865
     - 3.735
     - 3.316
     - 3.552
     - 3.423
   * - ``stab_tia.stab_tia_1_pm_deg``
     -
     - 84.54
     - 78.33
     - 76.29
     - 77.3
     - 85.09
     - 82.24
     - 80.97
   * - ``stab_tia.stab_tia_1_unity_mhz``
     -
     - 3.253
     - 4.408
     - 4.116
     - 4.025
     - 3.657
     - 3.878
     - 3.738
   * - ``stab_tia.stab_tia_2_pm_deg``
     -
     - 86.59
     - 80.57
     - 78.02
     - 79.64
     - 86.98
     - 84.37
     - 83.33
   * - ``stab_tia.stab_tia_2_unity_mhz``
     -
     - 3.499
     - 4.697
     - 4.319
     - 4.274
     - 3.947
     - 4.163
     - 4.014
   * - ``stab_tia.stab_tia_3_pm_deg``
     -
     - 89.01
     - 82.61
     - 79.53
     - 81.49
     - 92.72
     - 86.74
     - 85.46
   * - ``stab_tia.stab_tia_3_unity_mhz``
     -
     - 3.36
     - 4.796
     - 4.382
     - 4.447
     - 2.9
     - 4.1
     - 4.055
   * - ``stab_tia.pm_deg``
     - at least 60 deg
     - 81.78, met
     - 75.26, met
     - 74.23, met
     - 74.12, met
     - 82.37, met
     - 79.25, met
     - 77.69, met
   * - ``settle.settle_us``
     - at most 2 us
     - 1.28, met
     - 0.8205, met
     - 0.8371, met
     - 0.822, met
     - 1.285, met
     - 1.036, met
     - 1.031, met
   * - ``settle.step_v``
     -
     - 1.097
     - 0.8821
     - 0.8979
     - 0.8819
     - 1.097
     - 0.9868
     - 0.9866
   * - ``settle.x_sample_v``
     -
     - 1.253
     - 2.094
     - 1.277
     - 1.341
     - 1.993
     - 1.721
     - 1.657
   * - ``settle.out_min_hold_v``
     -
     - 1.042
     - 1.928
     - 1.025
     - 1.15
     - 1.829
     - 1.536
     - 1.481
   * - ``settle.mc_vds_sample_edge_v``
     -
     - 0.05605
     - 0.9733
     - 0.0798
     - 0.0724
     - 0.8441
     - 0.4472
     - 0.4345
   * - ``settle.mc_vds_hold_edge_v``
     -
     - 0.1865
     - 1.119
     - 0.254
     - 0.2299
     - 1.087
     - 0.674
     - 0.6658
   * - ``phases.gap_wake_sample_ns``
     -
     - 2.509
     - 1.264
     - 2.117
     - 1.821
     - 1.746
     - 1.732
     - 1.732
   * - ``phases.gap_sample_hold_ns``
     -
     - 2.452
     - 1.24
     - 2.074
     - 1.79
     - 1.706
     - 1.701
     - 1.694
   * - ``phases.gap_read_sample_ns``
     -
     - 2.488
     - 1.23
     - 2.086
     - 1.783
     - 1.706
     - 1.699
     - 1.698
   * - ``phases.gap_sample_hold_again_ns``
     -
     - 2.452
     - 1.24
     - 2.074
     - 1.79
     - 1.707
     - 1.701
     - 1.695
   * - ``phases.gap_min_ns``
     - at least 1 ns
     - 2.452, met
     - 1.23, met
     - 2.074, met
     - 1.783, met
     - 1.706, met
     - 1.699, met
     - 1.694, met
   * - ``phases.gap_max_ns``
     - at most 5 ns
     - 2.509, met
     - 1.264, met
     - 2.117, met
     - 1.821, met
     - 1.746, met
     - 1.732, met
     - 1.732, met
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
     - 0.9083
     - 0.8138
     - 0.7491
     - 0.9387
     - 0.7721
     - 0.898
     - 0.88
   * - ``phases.novddd_vdd_na``
     -
     - 0.4041
     - 0.5346
     - 2.389
     - 0.9872
     - 3.789
     - 0.2852
     - 0.2195
   * - ``phases.vddd_rise_vdd_na``
     -
     - 975.8
     - 1843
     - 1127
     - 1045
     - 1654
     - 1374
     - 1297
   * - ``phases.sleep_vdd_na``
     -
     - 0.3801
     - 0.54
     - 2.478
     - 0.8126
     - 3.949
     - 0.2704
     - 0.1842
   * - ``pedestal.pedestal_na``
     - at most 200 nA
     - 15.04 to 25.91, met
     - 16.7 to 29.86, met
     - 19.86 to 33.2, met
     - 22.53 to 35.71, met
     - 9.786 to 20.56, met
     - 14.89 to 26.86, met
     - 17.23 to 29, met
   * - ``pedestal.pedestal_signed_na``
     -
     - -25.91 to -15.04
     - -29.86 to -16.7
     - -33.2 to -19.86
     - -35.71 to -22.53
     - -20.56 to -9.786
     - -26.86 to -14.89
     - -29 to -17.23
   * - ``pedestal.rt_kohm``
     -
     - 54.67 to 55.09
     - 43.96 to 44.3
     - 44.76 to 45.09
     - 43.96 to 44.29
     - 54.68 to 55.09
     - 49.18 to 49.55
     - 49.17 to 49.54
   * - ``pedestal.x_sample_v``
     -
     - 1.26 to 1.284
     - 2.103 to 2.123
     - 1.286 to 1.316
     - 1.349 to 1.37
     - 2.001 to 2.026
     - 1.729 to 1.75
     - 1.665 to 1.686
   * - ``pedestal.g_sample_v``
     -
     - 1.26 to 1.284
     - 2.103 to 2.123
     - 1.286 to 1.316
     - 1.349 to 1.37
     - 2.001 to 2.026
     - 1.729 to 1.75
     - 1.665 to 1.686
   * - ``pedestal.x_step_v``
     -
     - 0.1527 to 0.1851
     - 0.1185 to 0.1521
     - 0.2059 to 0.2363
     - 0.1395 to 0.1738
     - 0.112 to 0.1425
     - 0.1328 to 0.1657
     - 0.1215 to 0.1553
   * - ``pedestal.out_min_hold_v``
     -
     - 1.072 to 1.114
     - 1.948 to 1.989
     - 1.045 to 1.088
     - 1.172 to 1.214
     - 1.857 to 1.897
     - 1.561 to 1.601
     - 1.507 to 1.549
   * - ``pedestal.mc_vds_sample_edge_v``
     -
     - 0.05556 to 0.06205
     - 0.9704 to 1.034
     - 0.07911 to 0.09719
     - 0.07185 to 0.09968
     - 0.84 to 0.9053
     - 0.4448 to 0.5098
     - 0.4327 to 0.496
   * - ``pedestal.mc_vds_hold_edge_v``
     -
     - 0.384 to 0.4374
     - 1.28 to 1.333
     - 0.4297 to 0.4854
     - 0.4064 to 0.4604
     - 1.265 to 1.317
     - 0.8524 to 0.9049
     - 0.8481 to 0.9013

Run
---

.. list-table::
   :header-rows: 1

   * - Date
     - Revision
     - Command
   * - 2026-12-23
     - 2331b26
     - ``signoff sim crossings/crossings.toml startup stab_in inmove stab_mem stab_sample stab_tia settle phases --corner X -j 8 --out build/crossings/X/blocks, and pedestal --samples 5 into build/crossings/X/pedestal, for X in ss_hot ff_cold ff_hot_low ss_bcs ff_wcs sf fs``
