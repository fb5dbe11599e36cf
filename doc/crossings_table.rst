.. Written by make crossings (python3 -m rapt.study.crossings) from the runs named below;
   change the study or the design, not this file

Misses by crossing
~~~~~~~~~~~~~~~~~~

Each column is one run of the study, as in the tables below it. A stretch row's miss is not named.

.. list-table::
   :header-rows: 1

   * - Crossing
     - schematic
     - routed
     - extracted
   * - ss_cold_bcs_1v08
     - psrr_10k_loaded
     - psrr_10k_loaded
     - psrr_10k_loaded
   * - ss_cold_wcs_1v08
     - psrr_10k_loaded, slew
     - psrr_10k_loaded, slew
     - psrr_10k_loaded, slew
   * - ss_cold_bcs_1v20
     - none
     - none
     - none
   * - ss_cold_wcs_1v20
     - none
     - none
     - none
   * - ff_hot_bcs_1v08
     - none
     - none
     - none
   * - ff_hot_wcs_1v08
     - none
     - none
     - none
   * - ss_hot_bcs_1v20
     - none
     - none
     - none
   * - ff_cold_wcs_1v20
     - none
     - none
     - none
   * - ff_hot_wcs_1v20
     - none
     - none
     - none
   * - sf_cold_1v08
     - none
     - none
     - none
   * - sf_cold_1v32
     - none
     - none
     - none
   * - sf_hot_1v08
     - none
     - none
     - none
   * - sf_hot_1v32
     - none
     - none
     - none
   * - fs_cold_1v08
     - none
     - none
     - none
   * - fs_cold_1v32
     - none
     - none
     - none
   * - fs_hot_1v08
     - psrr_10k_loaded
     - psrr_10k_loaded
     - psrr_10k_loaded
   * - fs_hot_1v32
     - none
     - none
     - none
   * - ff_hot_bcs_1v32
     - iq_mismatch
     - iq_mismatch
     - iq_mismatch
   * - ff_cold_bcs_1v32
     - none
     - none
     - none
   * - tt_1v08
     - none
     - none
     - none
   * - tt_1v32
     - none
     - none
     - none

The study, schematic
~~~~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-26 by ``make crossings`` (schematic, ``build/study/crossings``). Each cell is the worst value at that crossing, with the load in uA where the row has one, and the greatest where the row has no limit. A figure in bold marked miss misses its row, and every other figure meets it. A row of mismatch samples gives its worst sample and how many miss. 5 misses.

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
     - phase_margin_swing (deg, at least 55)
     - gain_margin_swing (dB, at least 6)
     - psrr_10k_loaded (dB, at least 50)
     - slew (V/us, at least 8)
     - settle (ns, at most 300)
     - droop (mV, at most 30)
     - sink (uA, at least 560)
     - source (uA, at least 1340)
     - iq_mismatch (uA, at most 150)
     - gain_margin_mismatch (dB, at least 6)
     - phase_margin_mismatch (deg, at least 55)
     - startup (us, at most 5)
     - startup_bias (us, at most 2)
     - startup_slow_ramp (stretch) (us, no limit)
     - overload_reversal (edges, at most 0)
     - recover_follower (stretch) (ns, no limit)
     - recover_from_vdd (stretch) (ns, no limit)
     - recover_from_vss (stretch) (ns, no limit)
     - overload_kick (stretch) (mV, no limit)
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
     - 68.61 (iload_ua=50 vout=vdd-0.15)
     - 7.831 (iload_ua=50 vout=0.15)
     - **43.9 (-100) miss**
     - 9.37
     - 57.11
     - 19.55
     - 809.6
     - 1885
     - not run
     - not run
     - not run
     - 0.948
     - 0.1582
     - 87.11 (ramp_us=100)
     - 0
     - 57.58
     - 123.3
     - 87.01
     - 3.33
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
     - 74.24 (iload_ua=50 vout=vdd-0.15)
     - 8.255 (iload_ua=50 vout=0.15)
     - **43.9 (-100) miss**
     - **7.821 miss**
     - 55.63
     - 19.61
     - 809.6
     - 1885
     - not run
     - not run
     - not run
     - 0.946
     - 0.1645
     - 87.13 (ramp_us=100)
     - 0
     - 67.37
     - 153.5
     - 112
     - 3.328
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
     - 65.81 (iload_ua=50 vout=0.15)
     - 7.17 (iload_ua=50 vout=0.15)
     - 57.07 (-100)
     - 10.25
     - 55.22
     - 15.93
     - 1014
     - 2237
     - not run
     - 7.248 (iload_ua=100 sample 12), all 30 meet
     - 70 (iload_ua=100 sample 20), all 30 meet
     - 0.8491
     - 0.15
     - 78.41 (ramp_us=100)
     - 0
     - 50.18
     - 95.99
     - 87.12
     - 5.678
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
     - 72.18 (iload_ua=50 vout=vdd-0.15)
     - 7.733 (iload_ua=50 vout=0.15)
     - 57.07 (-100)
     - 8.566
     - 56.44
     - 16.04
     - 1014
     - 2237
     - not run
     - not run
     - not run
     - 0.8466
     - 0.1557
     - 78.42 (ramp_us=100)
     - 0
     - 60.99
     - 120.6
     - 110.7
     - 6.788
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
     - 68.53 (iload_ua=50 vout=0.15)
     - 8.657 (iload_ua=100 vout=0.15)
     - 50.71 (-100)
     - 11.67
     - 54.35
     - 18.89
     - 666.1
     - 1642
     - not run
     - not run
     - not run
     - 0.7995
     - 0.1148
     - 73.33 (ramp_us=100)
     - 0
     - 43.42
     - 106.1
     - 96.12
     - 4.319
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
     - 74.08 (iload_ua=50 vout=0.15)
     - 9.36 (iload_ua=100 vout=0.15)
     - 50.7 (-100)
     - 9.716
     - 50.19
     - 18.87
     - 666.1
     - 1642
     - not run
     - not run
     - not run
     - 0.8239
     - 0.1244
     - 73.35 (ramp_us=100)
     - 0
     - 59.65
     - 133.8
     - 123.2
     - 5.645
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
     - 68.65 (iload_ua=50 vout=0.15)
     - 8.244 (iload_ua=100 vout=0.15)
     - 53.55 (-100)
     - 11.13
     - 57.19
     - 21.09
     - 678.1
     - 1571
     - not run
     - not run
     - not run
     - 0.8151
     - 0.1363
     - 72.47 (ramp_us=100)
     - 0
     - 43.91
     - 116.5
     - 105.7
     - 4.576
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
     - 8.842 (100)
     - 70.88 (iload_ua=50 vout=0.15)
     - 8.17 (iload_ua=100 vout=0.15)
     - 59.61 (-100)
     - 9.289
     - 45.29
     - 12.06
     - 1165
     - 2522
     - not run
     - not run
     - not run
     - 0.7801
     - 0.1142
     - 70.48 (ramp_us=100)
     - 0
     - 47.06
     - 107.1
     - 100.7
     - 4.951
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
     - 73.86 (iload_ua=50 vout=0.15)
     - 9.442 (iload_ua=100 vout=0.15)
     - 53.69 (-100)
     - 10.16
     - 48.87
     - 17.1
     - 762.3
     - 1852
     - not run
     - not run
     - not run
     - 0.7507
     - 0.1217
     - 66.02 (ramp_us=100)
     - 0
     - 54.94
     - 133.6
     - 122.9
     - 3.669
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
     - 8.251 (50)
     - 69.3 (iload_ua=50 vout=0.15)
     - 7.628 (iload_ua=50 vout=0.15)
     - 53.83 (-100)
     - 9.249
     - 55.38
     - 16.42
     - 865.6
     - 2119
     - not run
     - not run
     - not run
     - 0.8673
     - 0.1284
     - 80.99 (ramp_us=100)
     - 0
     - 57.47
     - 100.8
     - 92.92
     - 5.706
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
     - 67.61 (50)
     - 8.129 (100)
     - 66.95 (iload_ua=50 vout=0.15)
     - 7.436 (iload_ua=100 vout=0.15)
     - 62.07 (-100)
     - 9.898
     - 54.26
     - 11.46
     - 1237
     - 2711
     - not run
     - not run
     - not run
     - 0.7047
     - 0.1421
     - 66.27 (ramp_us=100)
     - 0
     - 39.07
     - 100.1
     - 84.9
     - 2.821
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
     - 71.62 (iload_ua=50 vout=0.15)
     - 8.67 (iload_ua=100 vout=0.15)
     - 50.87 (-100)
     - 10.06
     - 56.35
     - 20.88
     - 596.6
     - 1559
     - not run
     - not run
     - not run
     - 0.8359
     - 0.1381
     - 75.11 (ramp_us=100)
     - 0
     - 56.3
     - 125.4
     - 115.2
     - 5.626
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
     - 71.02 (iload_ua=50 vout=0.15)
     - 8.82 (iload_ua=100 vout=0.15)
     - 56.3 (-100)
     - 10.91
     - 54.45
     - 17.07
     - 807.3
     - 1959
     - not run
     - not run
     - not run
     - 0.6981
     - 0.1327
     - 61.46 (ramp_us=100)
     - 0
     - 49.42
     - 125.9
     - 115.2
     - 1.56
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
     - 71 (iload_ua=50 vout=vdd-0.15)
     - 8.111 (iload_ua=50 vout=0.15)
     - 51.46 (-100)
     - 9.086
     - 52.9
     - 16.96
     - 957.6
     - 1956
     - not run
     - not run
     - not run
     - 0.9382
     - 0.125
     - 84.47 (ramp_us=100)
     - 0
     - 57.49
     - 117.9
     - 94.15
     - 4.096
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
     - 68.09 (iload_ua=50 vout=0.15)
     - 7.664 (iload_ua=100 vout=0.15)
     - 61.41 (-100)
     - 10.09
     - 52.91
     - 12.01
     - 1294
     - 2594
     - not run
     - not run
     - not run
     - 0.7615
     - 0.1189
     - 69.13 (ramp_us=100)
     - 0
     - 39.33
     - 102.3
     - 95.67
     - 4.032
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
     - 72.35 (iload_ua=50 vout=0.15)
     - 8.979 (iload_ua=100 vout=0.15)
     - **49.69 (-100) miss**
     - 9.994
     - 54.64
     - 21.42
     - 644.4
     - 1410
     - not run
     - not run
     - not run
     - 0.8844
     - 0.1272
     - 78.14 (ramp_us=100)
     - 0
     - 65
     - 130.5
     - 116.4
     - 5.378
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
     - 71.61 (iload_ua=50 vout=0.15)
     - 9.01 (iload_ua=100 vout=0.15)
     - 56.28 (-100)
     - 10.98
     - 53.01
     - 17.5
     - 838.3
     - 1827
     - not run
     - not run
     - not run
     - 0.7388
     - 0.122
     - 63.95 (ramp_us=100)
     - 0
     - 48.43
     - 127.3
     - 115.8
     - 2.465
   * - ff_hot_bcs_1v32
     - ff, 125 C, 1.32 V, MIM bcs
     - 67.45
     - 15.31
     - 67.87
     - 62.19
     - 0.1083
     - 0.08576
     - 148.5
     - 38.04
     - 68.83 (50)
     - 9.522 (100)
     - 68.1 (iload_ua=50 vout=0.15)
     - 8.793 (iload_ua=100 vout=0.15)
     - 56.06 (-100)
     - 12.6
     - 52.52
     - 15.69
     - 845.8
     - 2037
     - **158.2 (sample 20), 7 of 30 miss miss**
     - not run
     - not run
     - 0.6657
     - 0.1101
     - 60.01 (ramp_us=100)
     - 0
     - 39.64
     - 107.3
     - 96.58
     - 1.046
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
     - 8.083 (100)
     - 63.7 (iload_ua=50 vout=0.15)
     - 7.409 (iload_ua=100 vout=0.15)
     - 62.57 (-100)
     - 11.42
     - 45.22
     - 10.26
     - 1305
     - 2788
     - not run
     - not run
     - not run
     - 0.7056
     - 0.1026
     - 64.06 (ramp_us=100)
     - 0
     - 32.59
     - 85.89
     - 71.52
     - 1.799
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
     - 70.85 (iload_ua=50 vout=0.15)
     - 8.308 (iload_ua=50 vout=0.15)
     - 52.51 (-100)
     - 9.537
     - 58.65
     - 18.81
     - 798.5
     - 1734
     - not run
     - not run
     - not run
     - 0.9059
     - 0.132
     - 80.25 (ramp_us=100)
     - 0
     - 63.55
     - 115
     - 102.2
     - 5.305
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
     - 70.04 (50)
     - 8.874 (100)
     - 69.31 (iload_ua=50 vout=0.15)
     - 8.145 (iload_ua=100 vout=0.15)
     - 59.62 (-100)
     - 10.47
     - 49.86
     - 14.19
     - 1082
     - 2241
     - not run
     - not run
     - not run
     - 0.7462
     - 0.1268
     - 65.68 (ramp_us=100)
     - 0
     - 42.65
     - 111.7
     - 103.4
     - 2.938

The study, routed
~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-26 by ``make crossings`` (routed, ``build/study/crossings_routed``). Each cell is the worst value at that crossing, with the load in uA where the row has one, and the greatest where the row has no limit. A figure in bold marked miss misses its row, and every other figure meets it. A row of mismatch samples gives its worst sample and how many miss. 5 misses.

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
     - phase_margin_swing (deg, at least 55)
     - gain_margin_swing (dB, at least 6)
     - psrr_10k_loaded (dB, at least 50)
     - slew (V/us, at least 8)
     - settle (ns, at most 300)
     - droop (mV, at most 30)
     - sink (uA, at least 560)
     - source (uA, at least 1340)
     - iq_mismatch (uA, at most 150)
     - gain_margin_mismatch (dB, at least 6)
     - phase_margin_mismatch (deg, at least 55)
     - startup (us, at most 5)
     - startup_bias (us, at most 2)
     - startup_slow_ramp (stretch) (us, no limit)
     - overload_reversal (edges, at most 0)
     - recover_follower (stretch) (ns, no limit)
     - recover_from_vdd (stretch) (ns, no limit)
     - recover_from_vss (stretch) (ns, no limit)
     - overload_kick (stretch) (mV, no limit)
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
     - 66.8 (iload_ua=50 vout=vdd-0.15)
     - 7.117 (iload_ua=50 vout=0.15)
     - **43.9 (-100) miss**
     - 9.054
     - 63.91
     - 21.88
     - 809.6
     - 1885
     - not run
     - not run
     - not run
     - 0.9491
     - 0.1651
     - 87.11 (ramp_us=100)
     - 0
     - 57.27
     - 123.3
     - 87.01
     - 3.28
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
     - 72.18 (iload_ua=-50 vout=0.15)
     - 7.603 (iload_ua=50 vout=0.15)
     - **43.9 (-100) miss**
     - **7.6 miss**
     - 60.12
     - 21.74
     - 809.6
     - 1885
     - not run
     - not run
     - not run
     - 0.9466
     - 0.1701
     - 87.13 (ramp_us=100)
     - 0
     - 66.49
     - 153.5
     - 112
     - 3.279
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
     - 63.32 (iload_ua=50 vout=0.15)
     - 6.385 (iload_ua=50 vout=0.15)
     - 57.07 (-100)
     - 9.937
     - 59.56
     - 18.09
     - 1014
     - 2237
     - not run
     - 6.387 (iload_ua=100 sample 12), all 30 meet
     - 68.14 (iload_ua=100 sample 20), all 30 meet
     - 0.8503
     - 0.1555
     - 78.41 (ramp_us=100)
     - 0
     - 49.67
     - 96.01
     - 87.12
     - 6.697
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
     - 70.36 (iload_ua=50 vout=0.15)
     - 6.985 (iload_ua=50 vout=0.15)
     - 57.07 (-100)
     - 8.352
     - 60.23
     - 17.99
     - 1014
     - 2237
     - not run
     - not run
     - not run
     - 0.8473
     - 0.1586
     - 78.42 (ramp_us=100)
     - 0
     - 60.09
     - 120.6
     - 110.7
     - 7.601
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
     - 66.4 (iload_ua=50 vout=0.15)
     - 7.847 (iload_ua=100 vout=0.15)
     - 50.71 (-100)
     - 11.29
     - 58.64
     - 21.02
     - 666.1
     - 1642
     - not run
     - not run
     - not run
     - 0.7996
     - 0.1139
     - 73.33 (ramp_us=100)
     - 0
     - 42.54
     - 106.1
     - 96.12
     - 5.409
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
     - 72.42 (iload_ua=50 vout=0.15)
     - 8.571 (iload_ua=100 vout=0.15)
     - 50.7 (-100)
     - 9.452
     - 57.26
     - 20.78
     - 666.1
     - 1642
     - not run
     - not run
     - not run
     - 0.8249
     - 0.1238
     - 73.35 (ramp_us=100)
     - 0
     - 58.16
     - 133.8
     - 123.2
     - 6.863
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
     - 66.4 (iload_ua=50 vout=0.15)
     - 7.416 (iload_ua=100 vout=0.15)
     - 53.55 (-100)
     - 10.78
     - 71.19
     - 23.5
     - 678.1
     - 1571
     - not run
     - not run
     - not run
     - 0.8149
     - 0.135
     - 72.47 (ramp_us=100)
     - 0
     - 42.6
     - 116.5
     - 105.7
     - 5.854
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
     - 68.88 (iload_ua=50 vout=0.15)
     - 7.31 (iload_ua=100 vout=0.15)
     - 59.61 (-100)
     - 9.113
     - 57.06
     - 13.8
     - 1165
     - 2522
     - not run
     - not run
     - not run
     - 0.7806
     - 0.1143
     - 70.48 (ramp_us=100)
     - 0
     - 45.95
     - 107.1
     - 100.7
     - 5.923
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
     - 72.14 (iload_ua=50 vout=0.15)
     - 8.609 (iload_ua=100 vout=0.15)
     - 53.69 (-100)
     - 9.893
     - 56.19
     - 18.93
     - 762.3
     - 1852
     - not run
     - not run
     - not run
     - 0.7519
     - 0.1211
     - 66.03 (ramp_us=100)
     - 0
     - 53.37
     - 133.6
     - 122.9
     - 4.809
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
     - 67.24 (iload_ua=50 vout=0.15)
     - 6.886 (iload_ua=50 vout=0.15)
     - 53.83 (-100)
     - 8.975
     - 59.61
     - 18.48
     - 865.6
     - 2119
     - not run
     - not run
     - not run
     - 0.8685
     - 0.1325
     - 80.99 (ramp_us=100)
     - 0
     - 56.81
     - 100.7
     - 92.92
     - 5.958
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
     - 64.36 (iload_ua=50 vout=0.15)
     - 6.519 (iload_ua=100 vout=0.15)
     - 62.07 (-100)
     - 9.693
     - 59.18
     - 13.48
     - 1237
     - 2711
     - not run
     - not run
     - not run
     - 0.7064
     - 0.141
     - 66.27 (ramp_us=100)
     - 0
     - 38.04
     - 100.1
     - 84.91
     - 3.917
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
     - 69.68 (iload_ua=50 vout=0.15)
     - 7.869 (iload_ua=100 vout=0.15)
     - 50.87 (-100)
     - 9.769
     - 69.7
     - 23.13
     - 596.6
     - 1559
     - not run
     - not run
     - not run
     - 0.836
     - 0.1371
     - 75.11 (ramp_us=100)
     - 0
     - 54.76
     - 125.4
     - 115.2
     - 6.635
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
     - 68.94 (iload_ua=50 vout=0.15)
     - 7.922 (iload_ua=100 vout=0.15)
     - 56.3 (-100)
     - 10.63
     - 59.12
     - 19.11
     - 807.3
     - 1959
     - not run
     - not run
     - not run
     - 0.698
     - 0.132
     - 61.46 (ramp_us=100)
     - 0
     - 47.26
     - 125.9
     - 115.2
     - 2.707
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
     - 69.21 (iload_ua=50 vout=0.15)
     - 7.405 (iload_ua=50 vout=0.15)
     - 51.46 (-100)
     - 8.801
     - 56.99
     - 18.97
     - 957.6
     - 1956
     - not run
     - not run
     - not run
     - 0.9386
     - 0.1263
     - 84.47 (ramp_us=100)
     - 0
     - 56.83
     - 117.9
     - 94.15
     - 4.114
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
     - 65.71 (iload_ua=50 vout=0.15)
     - 6.775 (iload_ua=100 vout=0.15)
     - 61.41 (-100)
     - 9.879
     - 57.58
     - 13.87
     - 1294
     - 2594
     - not run
     - not run
     - not run
     - 0.7619
     - 0.1199
     - 69.13 (ramp_us=100)
     - 0
     - 38.27
     - 102.4
     - 95.67
     - 5.045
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
     - 70.55 (iload_ua=50 vout=0.15)
     - 8.202 (iload_ua=100 vout=0.15)
     - **49.69 (-100) miss**
     - 9.702
     - 59.45
     - 23.6
     - 644.4
     - 1410
     - not run
     - not run
     - not run
     - 0.8846
     - 0.1264
     - 78.14 (ramp_us=100)
     - 0
     - 63.72
     - 130.4
     - 116.4
     - 5.807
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
     - 69.65 (iload_ua=50 vout=0.15)
     - 8.144 (iload_ua=100 vout=0.15)
     - 56.28 (-100)
     - 10.68
     - 57.88
     - 19.48
     - 838.3
     - 1827
     - not run
     - not run
     - not run
     - 0.7388
     - 0.1213
     - 63.95 (ramp_us=100)
     - 0
     - 46.28
     - 127.3
     - 115.8
     - 3.583
   * - ff_hot_bcs_1v32
     - ff, 125 C, 1.32 V, MIM bcs
     - 67.45
     - 15.11
     - 65.55
     - 62.19
     - 0.1083
     - 0.08576
     - 148.5
     - 37.57
     - 66.74 (50)
     - 8.577 (100)
     - 65.85 (iload_ua=50 vout=0.15)
     - 7.889 (iload_ua=100 vout=0.15)
     - 56.06 (-100)
     - 12.24
     - 56.78
     - 17.64
     - 845.8
     - 2037
     - **158.2 (sample 20), 7 of 30 miss miss**
     - not run
     - not run
     - 0.6654
     - 0.1094
     - 60.01 (ramp_us=100)
     - 0
     - 38.13
     - 107.3
     - 96.59
     - 1.943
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
     - 60.88 (iload_ua=50 vout=0.15)
     - 6.461 (iload_ua=100 vout=0.15)
     - 62.57 (-100)
     - 11.15
     - 56.53
     - 12.14
     - 1305
     - 2788
     - not run
     - not run
     - not run
     - 0.7063
     - 0.1073
     - 64.06 (ramp_us=100)
     - 0
     - 31.8
     - 85.89
     - 71.53
     - 2.74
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
     - 68.92 (iload_ua=50 vout=0.15)
     - 7.546 (iload_ua=100 vout=0.15)
     - 52.51 (-100)
     - 9.245
     - 64.04
     - 20.94
     - 798.5
     - 1734
     - not run
     - not run
     - not run
     - 0.9062
     - 0.131
     - 80.25 (ramp_us=100)
     - 0
     - 62.74
     - 115
     - 102.2
     - 5.558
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
     - 67.06 (iload_ua=50 vout=0.15)
     - 7.252 (iload_ua=100 vout=0.15)
     - 59.62 (-100)
     - 10.23
     - 62.18
     - 16.17
     - 1082
     - 2241
     - not run
     - not run
     - not run
     - 0.7459
     - 0.1267
     - 65.68 (ramp_us=100)
     - 0
     - 41.18
     - 111.7
     - 103.3
     - 3.998

The study, extracted
~~~~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-26 by ``make crossings`` (extracted, ``build/study/crossings_extracted``). Each cell is the worst value at that crossing, with the load in uA where the row has one, and the greatest where the row has no limit. A figure in bold marked miss misses its row, and every other figure meets it. A row of mismatch samples gives its worst sample and how many miss. 5 misses.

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
     - phase_margin_swing (deg, at least 55)
     - gain_margin_swing (dB, at least 6)
     - psrr_10k_loaded (dB, at least 50)
     - slew (V/us, at least 8)
     - settle (ns, at most 300)
     - droop (mV, at most 30)
     - sink (uA, at least 560)
     - source (uA, at least 1340)
     - iq_mismatch (uA, at most 150)
     - gain_margin_mismatch (dB, at least 6)
     - phase_margin_mismatch (deg, at least 55)
     - startup (us, at most 5)
     - startup_bias (us, at most 2)
     - startup_slow_ramp (stretch) (us, no limit)
     - overload_reversal (edges, at most 0)
     - recover_follower (stretch) (ns, no limit)
     - recover_from_vdd (stretch) (ns, no limit)
     - recover_from_vss (stretch) (ns, no limit)
     - overload_kick (stretch) (mV, no limit)
   * - ss_cold_bcs_1v08
     - ss, -40 C, 1.08 V, MIM bcs
     - 74.08
     - 17.39
     - 59.68
     - 53.07
     - 0.06987
     - 0.04618
     - 86.94
     - 40
     - 68.57 (50)
     - 7.574 (50)
     - 68.14 (iload_ua=50 vout=vdd-0.15)
     - 7.096 (iload_ua=50 vout=0.15)
     - **43.9 (-100) miss**
     - 9.132
     - 60.51
     - 20.04
     - 809.6
     - 1885
     - not run
     - not run
     - not run
     - 0.9471
     - 0.1597
     - 87.11 (ramp_us=100)
     - 0
     - 57.77
     - 121.8
     - 86.39
     - 2.564
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 74.08
     - 14.57
     - 66.52
     - 53.06
     - 0.06987
     - 0.04618
     - 86.94
     - 37.87
     - 74.49 (50)
     - 8.123 (50)
     - 73.81 (iload_ua=-50 vout=0.15)
     - 7.589 (iload_ua=50 vout=0.15)
     - **43.9 (-100) miss**
     - **7.661 miss**
     - 57.98
     - 20.05
     - 809.6
     - 1885
     - not run
     - not run
     - not run
     - 0.9448
     - 0.1655
     - 87.13 (ramp_us=100)
     - 0
     - 67.48
     - 152.1
     - 111.2
     - 2.591
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 75.56
     - 19.15
     - 61.93
     - 63.25
     - 0.05417
     - 0.04522
     - 97.37
     - 40.1
     - 65.63 (50)
     - 7.058 (100)
     - 64.83 (iload_ua=50 vout=0.15)
     - 6.504 (iload_ua=50 vout=0.15)
     - 57.07 (-100)
     - 10.03
     - 57.98
     - 16.4
     - 1014
     - 2237
     - not run
     - 6.621 (iload_ua=100 sample 21), all 30 meet
     - 69.42 (iload_ua=100 sample 22), all 30 meet
     - 0.8481
     - 0.1524
     - 78.41 (ramp_us=100)
     - 0
     - 50.3
     - 93.64
     - 86.49
     - 4.973
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 75.56
     - 16.02
     - 68.35
     - 63.25
     - 0.05417
     - 0.04522
     - 97.37
     - 38.23
     - 72.11 (50)
     - 7.741 (50)
     - 71.64 (iload_ua=50 vout=0.15)
     - 7.104 (iload_ua=50 vout=0.15)
     - 57.07 (-100)
     - 8.425
     - 58.94
     - 16.45
     - 1014
     - 2237
     - not run
     - not run
     - not run
     - 0.8452
     - 0.1572
     - 78.42 (ramp_us=100)
     - 0
     - 61.03
     - 118.5
     - 110.1
     - 6.122
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 65.3
     - 14.31
     - 66.61
     - 57.02
     - 0.1108
     - 0.09023
     - 131
     - 37.36
     - 68.7 (50)
     - 8.436 (100)
     - 67.81 (iload_ua=50 vout=0.15)
     - 7.808 (iload_ua=100 vout=0.15)
     - 50.71 (-100)
     - 11.38
     - 57.42
     - 19.29
     - 666.1
     - 1642
     - not run
     - not run
     - not run
     - 0.8003
     - 0.1162
     - 73.33 (ramp_us=100)
     - 0
     - 43.57
     - 103.5
     - 95.43
     - 3.851
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 65.3
     - 11.95
     - 72.09
     - 57.01
     - 0.1108
     - 0.09023
     - 131
     - 35.53
     - 74.28 (50)
     - 9.209 (100)
     - 73.61 (iload_ua=50 vout=0.15)
     - 8.557 (iload_ua=100 vout=0.15)
     - 50.71 (-100)
     - 9.514
     - 56.11
     - 19.19
     - 666.1
     - 1642
     - not run
     - not run
     - not run
     - 0.8251
     - 0.1257
     - 73.35 (ramp_us=100)
     - 0
     - 60.13
     - 131.9
     - 122.5
     - 5.172
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 67.74
     - 13.75
     - 66.19
     - 60.02
     - 0.1031
     - 0.07674
     - 119.1
     - 36.99
     - 68.85 (50)
     - 8.085 (100)
     - 67.84 (iload_ua=50 vout=0.15)
     - 7.442 (iload_ua=100 vout=0.15)
     - 53.55 (-100)
     - 10.84
     - 70.25
     - 21.56
     - 678.1
     - 1571
     - not run
     - not run
     - not run
     - 0.8152
     - 0.1385
     - 72.47 (ramp_us=100)
     - 0
     - 43.72
     - 114.2
     - 105.1
     - 4.221
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 74.74
     - 17.26
     - 69.68
     - 65.04
     - 0.05657
     - 0.04884
     - 117.7
     - 38.85
     - 70.74 (50)
     - 8.063 (100)
     - 70.15 (iload_ua=50 vout=0.15)
     - 7.424 (iload_ua=100 vout=0.15)
     - 59.61 (-100)
     - 9.193
     - 56.06
     - 12.4
     - 1165
     - 2522
     - not run
     - not run
     - not run
     - 0.7796
     - 0.1173
     - 70.48 (ramp_us=100)
     - 0
     - 47.24
     - 104.7
     - 100.7
     - 4.421
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 66.5
     - 12.44
     - 72.3
     - 59.86
     - 0.1091
     - 0.0875
     - 139.8
     - 35.87
     - 73.96 (50)
     - 9.308 (100)
     - 73.31 (iload_ua=50 vout=0.15)
     - 8.624 (iload_ua=100 vout=0.15)
     - 53.69 (-100)
     - 9.965
     - 55.16
     - 17.41
     - 762.3
     - 1852
     - not run
     - not run
     - not run
     - 0.7521
     - 0.123
     - 66.02 (ramp_us=100)
     - 0
     - 55.38
     - 131.8
     - 122.5
     - 3.644
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 74.04
     - 17.16
     - 65.46
     - 59.95
     - 0.05861
     - 0.04671
     - 97.07
     - 39.08
     - 69.21 (50)
     - 7.578 (50)
     - 68.66 (iload_ua=50 vout=0.15)
     - 6.986 (iload_ua=50 vout=0.15)
     - 53.83 (-100)
     - 9.066
     - 58.14
     - 16.83
     - 865.6
     - 2119
     - not run
     - not run
     - not run
     - 0.8659
     - 0.1421
     - 80.99 (ramp_us=100)
     - 0
     - 57.66
     - 98.28
     - 92.51
     - 4.966
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 76.15
     - 19
     - 67.18
     - 67.53
     - 0.05476
     - 0.04704
     - 119.4
     - 39.81
     - 66.52 (50)
     - 7.321 (100)
     - 65.74 (iload_ua=50 vout=0.15)
     - 6.676 (iload_ua=100 vout=0.15)
     - 62.08 (-100)
     - 9.739
     - 57.86
     - 11.82
     - 1237
     - 2711
     - not run
     - not run
     - not run
     - 0.7028
     - 0.1308
     - 66.27 (ramp_us=100)
     - 0
     - 38.9
     - 97.49
     - 82.99
     - 2.785
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 66.09
     - 12.55
     - 69.34
     - 56.85
     - 0.1064
     - 0.08209
     - 120
     - 36.06
     - 71.87 (50)
     - 8.546 (100)
     - 71.04 (iload_ua=50 vout=0.15)
     - 7.883 (iload_ua=100 vout=0.15)
     - 50.87 (-100)
     - 9.829
     - 69.73
     - 21.26
     - 596.6
     - 1559
     - not run
     - not run
     - not run
     - 0.8366
     - 0.1399
     - 75.1 (ramp_us=100)
     - 0
     - 56.48
     - 123.4
     - 114.5
     - 5.052
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 68.07
     - 13.55
     - 69.8
     - 62.2
     - 0.1046
     - 0.07972
     - 137.4
     - 36.66
     - 71.03 (50)
     - 8.694 (100)
     - 70.24 (iload_ua=50 vout=0.15)
     - 7.994 (iload_ua=100 vout=0.15)
     - 56.3 (-100)
     - 10.72
     - 58.1
     - 17.46
     - 807.3
     - 1959
     - not run
     - not run
     - not run
     - 0.699
     - 0.1347
     - 61.46 (ramp_us=100)
     - 0
     - 49.31
     - 123.9
     - 115.1
     - 1.919
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 73.56
     - 16.7
     - 64.95
     - 57.62
     - 0.05816
     - 0.04718
     - 95.94
     - 38.89
     - 70.96 (50)
     - 8.007 (50)
     - 70.54 (iload_ua=50 vout=0.15)
     - 7.436 (iload_ua=50 vout=0.15)
     - 51.46 (-100)
     - 8.879
     - 55.82
     - 17.37
     - 957.6
     - 1956
     - not run
     - not run
     - not run
     - 0.9376
     - 0.1289
     - 84.47 (ramp_us=100)
     - 0
     - 57.64
     - 115.8
     - 93.34
     - 3.374
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 75.8
     - 18.91
     - 66.97
     - 67.51
     - 0.05559
     - 0.04741
     - 117.2
     - 39.71
     - 67.85 (50)
     - 7.532 (100)
     - 67.06 (iload_ua=50 vout=0.15)
     - 6.901 (iload_ua=100 vout=0.15)
     - 61.41 (-100)
     - 9.953
     - 56.39
     - 12.4
     - 1294
     - 2594
     - not run
     - not run
     - not run
     - 0.7609
     - 0.1227
     - 69.13 (ramp_us=100)
     - 0
     - 39.22
     - 99.73
     - 93.59
     - 3.693
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 66.1
     - 12.32
     - 69.26
     - 56.49
     - 0.1089
     - 0.08377
     - 120
     - 35.93
     - 72.6 (50)
     - 8.79 (100)
     - 71.82 (iload_ua=50 vout=0.15)
     - 8.168 (iload_ua=100 vout=0.15)
     - **49.69 (-100) miss**
     - 9.751
     - 66.58
     - 21.83
     - 644.4
     - 1410
     - not run
     - not run
     - not run
     - 0.8852
     - 0.1288
     - 78.14 (ramp_us=100)
     - 0
     - 65.17
     - 128.5
     - 115.6
     - 4.79
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 68.15
     - 13.39
     - 69.92
     - 62.94
     - 0.106
     - 0.08057
     - 137.3
     - 36.59
     - 71.68 (50)
     - 8.871 (100)
     - 70.9 (iload_ua=50 vout=0.15)
     - 8.184 (iload_ua=100 vout=0.15)
     - 56.28 (-100)
     - 10.75
     - 56.93
     - 17.9
     - 838.3
     - 1827
     - not run
     - not run
     - not run
     - 0.7398
     - 0.1237
     - 63.95 (ramp_us=100)
     - 0
     - 48.22
     - 125.3
     - 115.4
     - 2.621
   * - ff_hot_bcs_1v32
     - ff, 125 C, 1.32 V, MIM bcs
     - 67.47
     - 15.38
     - 66.95
     - 62.19
     - 0.1083
     - 0.08574
     - 148.5
     - 37.94
     - 67.96 (50)
     - 8.581 (100)
     - 67.18 (iload_ua=50 vout=0.15)
     - 7.921 (iload_ua=100 vout=0.15)
     - 56.06 (-100)
     - 12.36
     - 55.9
     - 16.07
     - 845.8
     - 2037
     - **158.1 (sample 19), 11 of 30 miss miss**
     - not run
     - not run
     - 0.6664
     - 0.1116
     - 60.01 (ramp_us=100)
     - 0
     - 39.25
     - 104.7
     - 96.97
     - 1.375
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 75.65
     - 21.39
     - 64.13
     - 68.13
     - 0.05729
     - 0.04904
     - 129.2
     - 41.03
     - 63.1 (50)
     - 7.235 (100)
     - 62.26 (iload_ua=50 vout=0.15)
     - 6.598 (iload_ua=100 vout=0.15)
     - 62.57 (-100)
     - 11.21
     - 55.29
     - 10.6
     - 1305
     - 2788
     - not run
     - not run
     - not run
     - 0.7049
     - 0.1026
     - 64.06 (ramp_us=100)
     - 0
     - 32.46
     - 83.36
     - 82.86
     - 1.873
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 70.52
     - 14.72
     - 67.15
     - 58.56
     - 0.07259
     - 0.05809
     - 105.6
     - 37.62
     - 70.98 (50)
     - 8.17 (100)
     - 70.28 (iload_ua=50 vout=0.15)
     - 7.552 (iload_ua=100 vout=0.15)
     - 52.51 (-100)
     - 9.316
     - 62.85
     - 19.22
     - 798.5
     - 1734
     - not run
     - not run
     - not run
     - 0.9057
     - 0.1347
     - 80.25 (ramp_us=100)
     - 0
     - 63.71
     - 112.8
     - 101.4
     - 4.644
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 72.5
     - 16.23
     - 68.28
     - 65.65
     - 0.07195
     - 0.05815
     - 125.3
     - 38.33
     - 69.21 (50)
     - 8.047 (100)
     - 68.38 (iload_ua=50 vout=0.15)
     - 7.361 (iload_ua=100 vout=0.15)
     - 59.62 (-100)
     - 10.32
     - 61.11
     - 14.6
     - 1082
     - 2241
     - not run
     - not run
     - not run
     - 0.7457
     - 0.1296
     - 65.67 (ramp_us=100)
     - 0
     - 42.38
     - 109.3
     - 103.7
     - 2.882
