.. Written by make crossings (python3 -m rapt.study.crossings) from the runs named below;
   change the study or the design, not this file

The study, schematic
~~~~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-26 by ``make crossings`` (schematic, ``build/study/crossings``). Each cell is the worst value at that crossing, with the load in uA where the row has one. A figure in bold marked miss misses its row, and every other figure meets it. 1 miss.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - gain (dB, at least 60)
     - gbw (MHz, at least 10)
     - phase_margin (deg, at least 55)
     - psrr_10k (dB, at least 50)
     - swing_low (V, at most 0.15)
     - swing_high_from_vdd (V, at most 0.15)
     - iq (uA, at most 150)
     - psrr_1m (stretch) (dB, at least 20)
     - phase_margin_loaded (deg, at least 55)
     - gain_margin (dB, at least 6)
     - slew (V/us, at least 8)
     - settle (ns, at most 300)
     - droop (mV, at most 30)
     - sink (uA, at least 560)
     - source (uA, at least 1340)
   * - ss_cold_bcs_1v08
     - ss, -40 C, 1.08 V, MIM bcs
     - 74.08
     - 17.4
     - 60.62
     - 53.07
     - 0.06987
     - 0.04618
     - 86.94
     - 40.09
     - 69.09 (50)
     - 8.329 (50)
     - 9.37
     - 57.11
     - 19.55
     - 809.6
     - 1885
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 74.08
     - 14.57
     - 67.24
     - 53.06
     - 0.06987
     - 0.04618
     - 86.94
     - 37.94
     - 74.81 (50)
     - 8.816 (50)
     - **7.821 miss**
     - 55.63
     - 19.61
     - 809.6
     - 1885
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 75.56
     - 19.11
     - 63.04
     - 63.25
     - 0.05417
     - 0.04522
     - 97.37
     - 40.21
     - 66.5 (50)
     - 7.784 (50)
     - 10.25
     - 55.22
     - 15.93
     - 1014
     - 2237
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 75.56
     - 15.99
     - 69.16
     - 63.25
     - 0.05417
     - 0.04522
     - 97.37
     - 38.31
     - 72.64 (50)
     - 8.385 (50)
     - 8.566
     - 56.44
     - 16.04
     - 1014
     - 2237
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 65.3
     - 14.28
     - 67.38
     - 57.01
     - 0.1108
     - 0.09025
     - 131
     - 37.45
     - 69.35 (50)
     - 9.322 (100)
     - 11.67
     - 54.35
     - 18.89
     - 666.1
     - 1642
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 65.3
     - 11.94
     - 72.64
     - 57.01
     - 0.1108
     - 0.09025
     - 131
     - 35.61
     - 74.69 (50)
     - 10.06 (100)
     - 9.716
     - 50.19
     - 18.87
     - 666.1
     - 1642
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 67.73
     - 13.74
     - 67.07
     - 60.02
     - 0.1031
     - 0.07675
     - 119.1
     - 37.1
     - 69.57 (50)
     - 8.93 (100)
     - 11.13
     - 57.19
     - 21.09
     - 678.1
     - 1571
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 74.74
     - 17.18
     - 70.46
     - 65.04
     - 0.05657
     - 0.04884
     - 117.7
     - 38.94
     - 71.4 (50)
     - 8.847 (100)
     - 9.289
     - 45.29
     - 12.06
     - 1165
     - 2522
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 66.49
     - 12.41
     - 72.9
     - 59.86
     - 0.1091
     - 0.08753
     - 139.8
     - 35.95
     - 74.45 (50)
     - 10.17 (100)
     - 10.16
     - 48.87
     - 17.1
     - 762.3
     - 1852
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 74.04
     - 17.13
     - 66.3
     - 59.95
     - 0.05861
     - 0.04671
     - 97.07
     - 39.16
     - 69.78 (50)
     - 8.25 (50)
     - 9.249
     - 55.38
     - 16.42
     - 865.6
     - 2119
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 76.15
     - 18.87
     - 68.28
     - 67.54
     - 0.05476
     - 0.04704
     - 119.4
     - 39.91
     - 67.6 (50)
     - 8.129 (100)
     - 9.898
     - 54.26
     - 11.46
     - 1237
     - 2711
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 66.09
     - 12.53
     - 70.02
     - 56.85
     - 0.1064
     - 0.0821
     - 120
     - 36.14
     - 72.38 (50)
     - 9.38 (100)
     - 10.06
     - 56.35
     - 20.88
     - 596.6
     - 1559
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 68.07
     - 13.5
     - 70.6
     - 62.2
     - 0.1046
     - 0.07973
     - 137.4
     - 36.75
     - 71.74 (50)
     - 9.582 (100)
     - 10.91
     - 54.45
     - 17.07
     - 807.3
     - 1959
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 73.56
     - 16.69
     - 65.71
     - 57.62
     - 0.05816
     - 0.04718
     - 95.94
     - 38.98
     - 71.39 (50)
     - 8.692 (50)
     - 9.086
     - 52.9
     - 16.96
     - 957.6
     - 1956
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 75.8
     - 18.81
     - 68
     - 67.51
     - 0.05558
     - 0.04741
     - 117.2
     - 39.8
     - 68.76 (50)
     - 8.327 (100)
     - 10.09
     - 52.91
     - 12.01
     - 1294
     - 2594
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 66.1
     - 12.32
     - 69.9
     - 56.48
     - 0.1089
     - 0.08378
     - 120
     - 36.03
     - 73.06 (50)
     - 9.638 (100)
     - 9.994
     - 54.64
     - 21.42
     - 644.4
     - 1410
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 68.15
     - 13.36
     - 70.68
     - 62.94
     - 0.106
     - 0.08058
     - 137.3
     - 36.68
     - 72.33 (50)
     - 9.743 (100)
     - 10.98
     - 53.01
     - 17.5
     - 838.3
     - 1827
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 75.65
     - 21.23
     - 65.39
     - 68.14
     - 0.05729
     - 0.04904
     - 129.2
     - 41.13
     - 64.4 (50)
     - 8.094 (100)
     - 11.42
     - 45.22
     - 10.26
     - 1305
     - 2788
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 70.52
     - 14.7
     - 67.89
     - 58.56
     - 0.07259
     - 0.05809
     - 105.6
     - 37.71
     - 71.48 (50)
     - 8.955 (100)
     - 9.537
     - 58.65
     - 18.81
     - 798.5
     - 1734
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 72.5
     - 16.16
     - 69.2
     - 65.64
     - 0.07195
     - 0.05815
     - 125.3
     - 38.42
     - 70.05 (50)
     - 8.874 (100)
     - 10.47
     - 49.86
     - 14.19
     - 1082
     - 2241

The study, routed
~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-26 by ``make crossings`` (routed, ``build/study/crossings_routed``). Each cell is the worst value at that crossing, with the load in uA where the row has one. A figure in bold marked miss misses its row, and every other figure meets it. 1 miss.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - gain (dB, at least 60)
     - gbw (MHz, at least 10)
     - phase_margin (deg, at least 55)
     - psrr_10k (dB, at least 50)
     - swing_low (V, at most 0.15)
     - swing_high_from_vdd (V, at most 0.15)
     - iq (uA, at most 150)
     - psrr_1m (stretch) (dB, at least 20)
     - phase_margin_loaded (deg, at least 55)
     - gain_margin (dB, at least 6)
     - slew (V/us, at least 8)
     - settle (ns, at most 300)
     - droop (mV, at most 30)
     - sink (uA, at least 560)
     - source (uA, at least 1340)
   * - ss_cold_bcs_1v08
     - ss, -40 C, 1.08 V, MIM bcs
     - 74.08
     - 17.11
     - 57.33
     - 53.07
     - 0.06987
     - 0.04618
     - 86.94
     - 39.66
     - 67.2 (50)
     - 7.625 (50)
     - 9.054
     - 63.91
     - 21.88
     - 809.6
     - 1885
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 74.08
     - 14.41
     - 64.57
     - 53.06
     - 0.06987
     - 0.04618
     - 86.94
     - 37.6
     - 73.34 (50)
     - 8.143 (50)
     - **7.6 miss**
     - 60.12
     - 21.74
     - 809.6
     - 1885
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 75.56
     - 18.88
     - 59.84
     - 63.25
     - 0.05417
     - 0.04522
     - 97.37
     - 39.72
     - 64.22 (50)
     - 6.984 (50)
     - 9.937
     - 59.56
     - 18.09
     - 1014
     - 2237
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 75.56
     - 15.85
     - 66.62
     - 63.24
     - 0.05417
     - 0.04522
     - 97.37
     - 37.92
     - 70.88 (50)
     - 7.626 (50)
     - 8.352
     - 60.23
     - 17.99
     - 1014
     - 2237
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 65.3
     - 14.08
     - 65.02
     - 57.01
     - 0.1108
     - 0.09025
     - 131
     - 36.98
     - 67.39 (50)
     - 8.482 (100)
     - 11.29
     - 58.64
     - 21.02
     - 666.1
     - 1642
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 65.3
     - 11.81
     - 70.74
     - 57
     - 0.1108
     - 0.09025
     - 131
     - 35.23
     - 73.14 (50)
     - 9.269 (100)
     - 9.452
     - 57.26
     - 20.78
     - 666.1
     - 1642
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 67.73
     - 13.55
     - 64.49
     - 60.01
     - 0.1031
     - 0.07674
     - 119.1
     - 36.63
     - 67.51 (50)
     - 8.075 (100)
     - 10.78
     - 71.19
     - 23.5
     - 678.1
     - 1571
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 74.74
     - 17.04
     - 68.22
     - 65.04
     - 0.05657
     - 0.04884
     - 117.7
     - 38.54
     - 69.57 (50)
     - 7.994 (100)
     - 9.113
     - 57.06
     - 13.8
     - 1165
     - 2522
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 66.49
     - 12.29
     - 71.01
     - 59.86
     - 0.1091
     - 0.08752
     - 139.8
     - 35.56
     - 72.85 (50)
     - 9.328 (100)
     - 9.893
     - 56.19
     - 18.93
     - 762.3
     - 1852
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 74.04
     - 16.95
     - 63.49
     - 59.95
     - 0.05861
     - 0.04671
     - 97.07
     - 38.74
     - 67.87 (50)
     - 7.487 (50)
     - 8.975
     - 59.61
     - 18.48
     - 865.6
     - 2119
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 76.15
     - 18.73
     - 65.68
     - 67.54
     - 0.05476
     - 0.04705
     - 119.4
     - 39.47
     - 65.28 (50)
     - 7.19 (100)
     - 9.693
     - 59.18
     - 13.48
     - 1237
     - 2711
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 66.09
     - 12.39
     - 67.75
     - 56.85
     - 0.1064
     - 0.0821
     - 120
     - 35.73
     - 70.6 (50)
     - 8.549 (100)
     - 9.769
     - 69.7
     - 23.13
     - 596.6
     - 1559
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 68.07
     - 13.35
     - 68.41
     - 62.19
     - 0.1046
     - 0.07973
     - 137.4
     - 36.33
     - 69.81 (50)
     - 8.657 (100)
     - 10.63
     - 59.12
     - 19.11
     - 807.3
     - 1959
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 73.56
     - 16.49
     - 63
     - 57.62
     - 0.05816
     - 0.04718
     - 95.94
     - 38.57
     - 69.69 (50)
     - 7.99 (50)
     - 8.801
     - 56.99
     - 18.97
     - 957.6
     - 1956
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 75.8
     - 18.65
     - 65.41
     - 67.51
     - 0.05558
     - 0.04741
     - 117.2
     - 39.36
     - 66.61 (50)
     - 7.446 (100)
     - 9.879
     - 57.58
     - 13.87
     - 1294
     - 2594
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 66.1
     - 12.16
     - 67.72
     - 56.48
     - 0.1089
     - 0.08378
     - 120
     - 35.62
     - 71.39 (50)
     - 8.866 (100)
     - 9.702
     - 59.45
     - 23.6
     - 644.4
     - 1410
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 68.15
     - 13.2
     - 68.54
     - 62.94
     - 0.106
     - 0.08058
     - 137.3
     - 36.26
     - 70.51 (50)
     - 8.866 (100)
     - 10.68
     - 57.88
     - 19.48
     - 838.3
     - 1827
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 75.65
     - 21.03
     - 62.63
     - 68.13
     - 0.05729
     - 0.04904
     - 129.2
     - 40.64
     - 61.87 (50)
     - 7.136 (100)
     - 11.15
     - 56.53
     - 12.14
     - 1305
     - 2788
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 70.52
     - 14.53
     - 65.39
     - 58.56
     - 0.07259
     - 0.05809
     - 105.6
     - 37.3
     - 69.7 (50)
     - 8.17 (100)
     - 9.245
     - 64.04
     - 20.94
     - 798.5
     - 1734
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 72.5
     - 15.99
     - 66.82
     - 65.64
     - 0.07195
     - 0.05815
     - 125.3
     - 38
     - 67.99 (50)
     - 7.984 (100)
     - 10.23
     - 62.18
     - 16.17
     - 1082
     - 2241
