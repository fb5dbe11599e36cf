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
     - psrr_10k_loaded
     - psrr_10k_loaded
     - psrr_10k_loaded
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
     - none
     - none
     - none
   * - fs_hot_1v32
     - none
     - none
     - none
   * - ff_hot_bcs_1v32
     - none
     - none
     - none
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

Run with ``signoff sim`` on 2026-12-26 by ``make crossings`` (schematic, ``build/study/crossings``). Each cell is the worst value at that crossing, with the load in uA where the row has one, and the greatest where the row has no limit. A figure in bold marked miss misses its row, and every other figure meets it. A row of mismatch samples gives its worst sample and how many miss. 2 misses.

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
     - 74.97
     - 18.63
     - 59.87
     - 54.51
     - 0.06523
     - 0.04396
     - 90.36
     - 41.86
     - 67.32 (50)
     - 7.858 (50)
     - 66.9 (iload_ua=50 vout=0.15)
     - 7.269 (iload_ua=50 vout=0.15)
     - **45.2 (-100) miss**
     - 10.09
     - 57.06
     - 17.99
     - 857.7
     - 1888
     - not run
     - not run
     - not run
     - 0.949
     - 0.1765
     - 86.98 (ramp_us=100)
     - 0
     - 52.46
     - 116.8
     - 80.63
     - 3.375
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 74.97
     - 15.65
     - 66.74
     - 54.51
     - 0.06523
     - 0.04396
     - 90.36
     - 39.55
     - 73.59 (50)
     - 8.39 (50)
     - 73.07 (iload_ua=50 vout=vdd-0.15)
     - 7.756 (iload_ua=50 vout=0.15)
     - **45.21 (-100) miss**
     - 8.419
     - 56.52
     - 18.08
     - 857.7
     - 1888
     - not run
     - not run
     - not run
     - 0.9468
     - 0.1832
     - 86.99 (ramp_us=100)
     - 0
     - 61.43
     - 145.8
     - 104.9
     - 3.378
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 76.09
     - 19.83
     - 62.43
     - 69.97
     - 0.05225
     - 0.04359
     - 99.19
     - 41.21
     - 65.2 (50)
     - 7.55 (100)
     - 64.39 (iload_ua=50 vout=0.15)
     - 6.891 (iload_ua=50 vout=0.15)
     - 61.95 (-100)
     - 10.39
     - 56.09
     - 15.09
     - 1069
     - 2237
     - not run
     - 7.032 (iload_ua=100 sample 24), all 30 meet
     - 68.91 (iload_ua=100 sample 24), all 30 meet
     - 0.8504
     - 0.1714
     - 78.29 (ramp_us=100)
     - 0
     - 45.56
     - 91.65
     - 79.25
     - 5.679
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 76.09
     - 16.64
     - 68.64
     - 69.96
     - 0.05225
     - 0.04359
     - 99.19
     - 39.39
     - 71.62 (50)
     - 8.192 (50)
     - 71.13 (iload_ua=50 vout=0.15)
     - 7.501 (iload_ua=50 vout=0.15)
     - 61.95 (-100)
     - 8.657
     - 57.11
     - 15.21
     - 1069
     - 2237
     - not run
     - not run
     - not run
     - 0.8474
     - 0.1791
     - 78.3 (ramp_us=100)
     - 0
     - 55.68
     - 115.6
     - 107.6
     - 6.831
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 65.24
     - 14.29
     - 67.55
     - 63.84
     - 0.1095
     - 0.09005
     - 129.2
     - 38.28
     - 69.45 (50)
     - 9.336 (100)
     - 68.63 (iload_ua=50 vout=0.15)
     - 8.648 (iload_ua=100 vout=0.15)
     - 55.9 (-100)
     - 11.39
     - 54.26
     - 18.68
     - 701.5
     - 1642
     - not run
     - not run
     - not run
     - 0.7927
     - 0.1317
     - 72.63 (ramp_us=100)
     - 0
     - 41.6
     - 106.2
     - 95.92
     - 4.251
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 65.24
     - 11.95
     - 72.8
     - 63.81
     - 0.1095
     - 0.09005
     - 129.2
     - 36.5
     - 74.79 (50)
     - 10.07 (100)
     - 74.19 (iload_ua=50 vout=0.15)
     - 9.353 (iload_ua=100 vout=0.15)
     - 55.9 (-100)
     - 9.486
     - 50.2
     - 18.66
     - 701.5
     - 1642
     - not run
     - not run
     - not run
     - 0.8141
     - 0.1423
     - 72.65 (ramp_us=100)
     - 0
     - 56.92
     - 133.9
     - 122.9
     - 5.566
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 67.99
     - 13.98
     - 66.95
     - 67.55
     - 0.1008
     - 0.07541
     - 119.3
     - 38.04
     - 69.28 (50)
     - 8.859 (100)
     - 68.34 (iload_ua=50 vout=0.15)
     - 8.133 (iload_ua=100 vout=0.15)
     - 59.29 (-100)
     - 11.12
     - 57.26
     - 20.53
     - 716
     - 1573
     - not run
     - not run
     - not run
     - 0.8096
     - 0.1578
     - 72.02 (ramp_us=100)
     - 0
     - 41.01
     - 114.4
     - 103.7
     - 4.607
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 74.49
     - 16.91
     - 70.93
     - 71.73
     - 0.05568
     - 0.04942
     - 114
     - 39.53
     - 71.92 (50)
     - 8.945 (100)
     - 71.43 (iload_ua=50 vout=0.15)
     - 8.26 (iload_ua=100 vout=0.15)
     - 64.62 (-100)
     - 9.073
     - 44.9
     - 12.13
     - 1226
     - 2522
     - not run
     - not run
     - not run
     - 0.78
     - 0.1382
     - 70.3 (ramp_us=100)
     - 0
     - 45.66
     - 109.1
     - 102.1
     - 4.906
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 65.92
     - 12.1
     - 73.45
     - 66.92
     - 0.1091
     - 0.08968
     - 134.7
     - 36.57
     - 75 (50)
     - 10.29 (100)
     - 74.41 (iload_ua=50 vout=0.15)
     - 9.552 (iload_ua=100 vout=0.15)
     - 59 (-100)
     - 9.617
     - 49.19
     - 17.29
     - 800.6
     - 1850
     - not run
     - not run
     - not run
     - 0.7407
     - 0.1413
     - 65.39 (ramp_us=100)
     - 0
     - 54.03
     - 137
     - 125.6
     - 3.535
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 74.66
     - 17.93
     - 65.6
     - 65.51
     - 0.05611
     - 0.04476
     - 99.31
     - 40.33
     - 68.48 (50)
     - 7.972 (50)
     - 67.87 (iload_ua=50 vout=0.15)
     - 7.306 (iload_ua=50 vout=0.15)
     - 57.97 (-100)
     - 9.486
     - 56.39
     - 15.48
     - 913.3
     - 2120
     - not run
     - not run
     - not run
     - 0.8679
     - 0.1536
     - 80.85 (ramp_us=100)
     - 0
     - 52.11
     - 95.26
     - 89.35
     - 5.741
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 75.87
     - 18.53
     - 68.88
     - 74.5
     - 0.05388
     - 0.0479
     - 115.2
     - 40.41
     - 68.41 (50)
     - 8.287 (100)
     - 67.79 (iload_ua=50 vout=0.15)
     - 7.585 (iload_ua=100 vout=0.15)
     - 67.33 (-100)
     - 9.677
     - 52.88
     - 11.55
     - 1304
     - 2711
     - not run
     - not run
     - not run
     - 0.7028
     - 0.138
     - 66.16 (ramp_us=100)
     - 0
     - 38.14
     - 102.5
     - 95
     - 2.76
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 66.46
     - 12.83
     - 69.81
     - 63.63
     - 0.1037
     - 0.08008
     - 120.6
     - 37.22
     - 72.05 (50)
     - 9.285 (100)
     - 71.28 (iload_ua=50 vout=0.15)
     - 8.536 (iload_ua=100 vout=0.15)
     - 56.23 (-100)
     - 10.12
     - 56.6
     - 20.24
     - 631
     - 1562
     - not run
     - not run
     - not run
     - 0.8276
     - 0.1581
     - 74.52 (ramp_us=100)
     - 0
     - 52.22
     - 122.6
     - 112.6
     - 5.598
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 67.49
     - 13.11
     - 71.34
     - 69.48
     - 0.1041
     - 0.0818
     - 132
     - 37.3
     - 72.51 (50)
     - 9.731 (100)
     - 71.81 (iload_ua=50 vout=0.15)
     - 8.963 (iload_ua=100 vout=0.15)
     - 61.94 (-100)
     - 10.36
     - 53.49
     - 17.31
     - 848.5
     - 1958
     - not run
     - not run
     - not run
     - 0.6897
     - 0.1563
     - 60.98 (ramp_us=100)
     - 0
     - 49.43
     - 129.7
     - 118.2
     - 1.486
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 74.15
     - 17.46
     - 65.28
     - 61.21
     - 0.05591
     - 0.04551
     - 97.82
     - 40.2
     - 70.43 (50)
     - 8.412 (50)
     - 69.97 (iload_ua=50 vout=0.15)
     - 7.778 (iload_ua=50 vout=0.15)
     - 54.2 (-100)
     - 9.417
     - 53.75
     - 16.05
     - 1012
     - 1958
     - not run
     - not run
     - not run
     - 0.9384
     - 0.1437
     - 84.29 (ramp_us=100)
     - 0
     - 53.22
     - 113.3
     - 90.29
     - 4.125
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 75.48
     - 18.42
     - 68.63
     - 74.86
     - 0.05475
     - 0.04825
     - 112.8
     - 40.3
     - 69.54 (50)
     - 8.477 (100)
     - 68.89 (iload_ua=50 vout=0.15)
     - 7.799 (iload_ua=100 vout=0.15)
     - 66.6 (-100)
     - 9.831
     - 52.2
     - 12.15
     - 1363
     - 2594
     - not run
     - not run
     - not run
     - 0.762
     - 0.1439
     - 68.98 (ramp_us=100)
     - 0
     - 38.4
     - 105
     - 97.68
     - 3.965
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 66.43
     - 12.6
     - 69.79
     - 62.3
     - 0.1062
     - 0.08181
     - 120.4
     - 37.09
     - 72.78 (50)
     - 9.537 (100)
     - 72.05 (iload_ua=50 vout=0.15)
     - 8.837 (iload_ua=100 vout=0.15)
     - 54.2 (-100)
     - 10.05
     - 55.01
     - 20.77
     - 681.1
     - 1414
     - not run
     - not run
     - not run
     - 0.878
     - 0.1443
     - 77.56 (ramp_us=100)
     - 0
     - 60.94
     - 127.7
     - 113.8
     - 5.345
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 67.53
     - 12.97
     - 71.35
     - 70.72
     - 0.1059
     - 0.08274
     - 131.7
     - 37.21
     - 73.04 (50)
     - 9.888 (100)
     - 72.34 (iload_ua=50 vout=0.15)
     - 9.143 (iload_ua=100 vout=0.15)
     - 61.94 (-100)
     - 10.35
     - 51.8
     - 17.76
     - 880.5
     - 1825
     - not run
     - not run
     - not run
     - 0.7322
     - 0.1426
     - 63.47 (ramp_us=100)
     - 0
     - 48.33
     - 131.2
     - 118.8
     - 2.381
   * - ff_hot_bcs_1v32
     - ff, 125 C, 1.32 V, MIM bcs
     - 66.43
     - 14.59
     - 69.04
     - 69.18
     - 0.1091
     - 0.0899
     - 139.9
     - 38.36
     - 70.05 (50)
     - 9.737 (100)
     - 69.34 (iload_ua=50 vout=0.15)
     - 9.019 (iload_ua=100 vout=0.15)
     - 61.23 (-100)
     - 11.67
     - 51.63
     - 16.21
     - 887.6
     - 2034
     - 145.5 (sample 2), all 30 meet
     - not run
     - not run
     - 0.6594
     - 0.1302
     - 59.43 (ramp_us=100)
     - 0
     - 41.08
     - 112.7
     - 101.2
     - 0.9971
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 74.97
     - 20.36
     - 66.72
     - 74.81
     - 0.05654
     - 0.05113
     - 121.2
     - 41.35
     - 66.14 (50)
     - 8.407 (100)
     - 65.44 (iload_ua=50 vout=0.15)
     - 7.72 (iload_ua=100 vout=0.15)
     - 67.51 (-100)
     - 10.98
     - 44.36
     - 10.66
     - 1374
     - 2788
     - not run
     - not run
     - not run
     - 0.7061
     - 0.1303
     - 63.9 (ramp_us=100)
     - 0
     - 33.24
     - 90.46
     - 76.54
     - 1.726
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 71.06
     - 15.28
     - 67.45
     - 64.12
     - 0.07033
     - 0.05614
     - 107.3
     - 38.85
     - 70.71 (50)
     - 8.72 (100)
     - 70.01 (iload_ua=50 vout=0.15)
     - 8.042 (iload_ua=100 vout=0.15)
     - 56.8 (-100)
     - 9.78
     - 59.5
     - 17.95
     - 844.3
     - 1737
     - not run
     - not run
     - not run
     - 0.9019
     - 0.149
     - 79.96 (ramp_us=100)
     - 0
     - 58.56
     - 110.6
     - 98.5
     - 5.324
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 72.11
     - 15.79
     - 69.86
     - 73.33
     - 0.07105
     - 0.05927
     - 120.7
     - 38.95
     - 70.77 (50)
     - 9.018 (100)
     - 70.06 (iload_ua=50 vout=0.15)
     - 8.277 (iload_ua=100 vout=0.15)
     - 65.23 (-100)
     - 10.1
     - 49.33
     - 14.35
     - 1139
     - 2241
     - not run
     - not run
     - not run
     - 0.7439
     - 0.1464
     - 65.43 (ramp_us=100)
     - 0
     - 41.9
     - 114.7
     - 105.3
     - 2.841

The study, routed
~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-26 by ``make crossings`` (routed, ``build/study/crossings_routed``). Each cell is the worst value at that crossing, with the load in uA where the row has one, and the greatest where the row has no limit. A figure in bold marked miss misses its row, and every other figure meets it. A row of mismatch samples gives its worst sample and how many miss. 2 misses.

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
     - 74.97
     - 18.33
     - 56.56
     - 54.51
     - 0.06523
     - 0.04396
     - 90.36
     - 41.39
     - 65.15 (50)
     - 7.123 (50)
     - 64.57 (iload_ua=50 vout=0.15)
     - 6.541 (iload_ua=50 vout=0.15)
     - **45.2 (-100) miss**
     - 9.813
     - 66.67
     - 20.19
     - 857.7
     - 1888
     - not run
     - not run
     - not run
     - 0.9501
     - 0.1835
     - 86.98 (ramp_us=100)
     - 0
     - 52.3
     - 116.8
     - 80.63
     - 3.328
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 74.97
     - 15.48
     - 64.03
     - 54.51
     - 0.06523
     - 0.04396
     - 90.36
     - 39.18
     - 71.91 (50)
     - 7.695 (50)
     - 70.88 (iload_ua=-50 vout=0.15)
     - 7.068 (iload_ua=50 vout=0.15)
     - **45.2 (-100) miss**
     - 8.23
     - 60.44
     - 20.08
     - 857.7
     - 1888
     - not run
     - not run
     - not run
     - 0.9474
     - 0.19
     - 87 (ramp_us=100)
     - 0
     - 60.63
     - 145.8
     - 104.9
     - 3.326
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 76.09
     - 19.61
     - 59.19
     - 69.97
     - 0.05225
     - 0.04359
     - 99.19
     - 40.67
     - 62.72 (50)
     - 6.682 (100)
     - 61.64 (iload_ua=50 vout=0.15)
     - 6.055 (iload_ua=100 vout=0.15)
     - 61.95 (-100)
     - 10.13
     - 68.96
     - 17.16
     - 1069
     - 2237
     - not run
     - 6.16 (iload_ua=100 sample 24), all 30 meet
     - 66.84 (iload_ua=100 sample 24), all 30 meet
     - 0.8515
     - 0.178
     - 78.29 (ramp_us=100)
     - 0
     - 45.15
     - 91.67
     - 79.23
     - 6.718
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 76.09
     - 16.51
     - 66.06
     - 69.95
     - 0.05225
     - 0.04359
     - 99.19
     - 38.95
     - 69.72 (50)
     - 7.401 (100)
     - 69.06 (iload_ua=50 vout=0.15)
     - 6.719 (iload_ua=50 vout=0.15)
     - 61.94 (-100)
     - 8.488
     - 60.92
     - 17.09
     - 1069
     - 2237
     - not run
     - not run
     - not run
     - 0.8483
     - 0.1852
     - 78.3 (ramp_us=100)
     - 0
     - 54.8
     - 115.6
     - 107.6
     - 7.686
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 65.24
     - 14.09
     - 65.22
     - 63.83
     - 0.1095
     - 0.09005
     - 129.2
     - 37.75
     - 67.49 (50)
     - 8.495 (100)
     - 66.51 (iload_ua=50 vout=0.15)
     - 7.836 (iload_ua=100 vout=0.15)
     - 55.9 (-100)
     - 11.03
     - 58.53
     - 20.8
     - 701.5
     - 1642
     - not run
     - not run
     - not run
     - 0.7931
     - 0.1304
     - 72.63 (ramp_us=100)
     - 0
     - 40.83
     - 106.2
     - 95.92
     - 5.387
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 65.24
     - 11.81
     - 70.92
     - 63.8
     - 0.1095
     - 0.09005
     - 129.2
     - 36.06
     - 73.25 (50)
     - 9.285 (100)
     - 72.53 (iload_ua=50 vout=0.15)
     - 8.562 (iload_ua=100 vout=0.15)
     - 55.9 (-100)
     - 9.233
     - 57.1
     - 20.55
     - 701.5
     - 1642
     - not run
     - not run
     - not run
     - 0.8149
     - 0.1416
     - 72.65 (ramp_us=100)
     - 0
     - 55.47
     - 133.9
     - 122.9
     - 6.805
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 67.99
     - 13.79
     - 64.37
     - 67.53
     - 0.1008
     - 0.07541
     - 119.3
     - 37.52
     - 67.17 (50)
     - 7.994 (100)
     - 66.03 (iload_ua=50 vout=0.15)
     - 7.303 (iload_ua=100 vout=0.15)
     - 59.29 (-100)
     - 10.77
     - 71.53
     - 22.86
     - 716
     - 1573
     - not run
     - not run
     - not run
     - 0.8098
     - 0.1563
     - 72.02 (ramp_us=100)
     - 0
     - 39.98
     - 114.4
     - 103.7
     - 5.784
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 74.49
     - 16.76
     - 68.75
     - 71.73
     - 0.05568
     - 0.04942
     - 114
     - 39.09
     - 70.14 (50)
     - 8.102 (100)
     - 69.48 (iload_ua=50 vout=0.15)
     - 7.407 (iload_ua=100 vout=0.15)
     - 64.61 (-100)
     - 8.861
     - 56.58
     - 13.85
     - 1226
     - 2522
     - not run
     - not run
     - not run
     - 0.7804
     - 0.1363
     - 70.3 (ramp_us=100)
     - 0
     - 44.63
     - 109.1
     - 102.1
     - 5.908
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 65.92
     - 11.96
     - 71.62
     - 66.9
     - 0.1091
     - 0.08968
     - 134.7
     - 36.14
     - 73.45 (50)
     - 9.46 (100)
     - 72.75 (iload_ua=50 vout=0.15)
     - 8.733 (iload_ua=100 vout=0.15)
     - 59.01 (-100)
     - 9.359
     - 55.3
     - 19.12
     - 800.6
     - 1850
     - not run
     - not run
     - not run
     - 0.7415
     - 0.1407
     - 65.39 (ramp_us=100)
     - 0
     - 52.55
     - 137
     - 125.6
     - 4.708
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 74.66
     - 17.75
     - 62.77
     - 65.51
     - 0.05611
     - 0.04476
     - 99.31
     - 39.84
     - 66.38 (50)
     - 7.175 (100)
     - 65.58 (iload_ua=50 vout=0.15)
     - 6.527 (iload_ua=50 vout=0.15)
     - 57.97 (-100)
     - 9.259
     - 60.5
     - 17.45
     - 913.3
     - 2120
     - not run
     - not run
     - not run
     - 0.8691
     - 0.1541
     - 80.86 (ramp_us=100)
     - 0
     - 51.52
     - 95.27
     - 89.35
     - 6.023
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 75.87
     - 18.37
     - 66.36
     - 74.51
     - 0.05388
     - 0.0479
     - 115.2
     - 39.92
     - 66.21 (50)
     - 7.367 (100)
     - 65.34 (iload_ua=50 vout=0.15)
     - 6.673 (iload_ua=100 vout=0.15)
     - 67.32 (-100)
     - 9.483
     - 58.43
     - 13.54
     - 1304
     - 2711
     - not run
     - not run
     - not run
     - 0.7048
     - 0.1496
     - 66.16 (ramp_us=100)
     - 0
     - 37.2
     - 102.5
     - 95
     - 3.849
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 66.46
     - 12.68
     - 67.55
     - 63.62
     - 0.1037
     - 0.08007
     - 120.6
     - 36.74
     - 70.2 (50)
     - 8.441 (100)
     - 69.27 (iload_ua=50 vout=0.15)
     - 7.727 (iload_ua=100 vout=0.15)
     - 56.23 (-100)
     - 9.832
     - 70.32
     - 22.43
     - 631
     - 1562
     - not run
     - not run
     - not run
     - 0.8278
     - 0.1569
     - 74.53 (ramp_us=100)
     - 0
     - 50.84
     - 122.6
     - 112.6
     - 6.637
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 67.49
     - 12.96
     - 69.22
     - 69.45
     - 0.1041
     - 0.0818
     - 132
     - 36.83
     - 70.69 (50)
     - 8.828 (100)
     - 69.83 (iload_ua=50 vout=0.15)
     - 8.075 (iload_ua=100 vout=0.15)
     - 61.94 (-100)
     - 10.07
     - 58.51
     - 19.34
     - 848.5
     - 1958
     - not run
     - not run
     - not run
     - 0.6895
     - 0.1556
     - 60.99 (ramp_us=100)
     - 0
     - 47.44
     - 129.7
     - 118.2
     - 2.632
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 74.15
     - 17.26
     - 62.55
     - 61.21
     - 0.05591
     - 0.04551
     - 97.82
     - 39.73
     - 68.59 (50)
     - 7.689 (50)
     - 67.98 (iload_ua=50 vout=0.15)
     - 7.044 (iload_ua=50 vout=0.15)
     - 54.2 (-100)
     - 9.148
     - 57.79
     - 17.98
     - 1012
     - 1958
     - not run
     - not run
     - not run
     - 0.9388
     - 0.1437
     - 84.3 (ramp_us=100)
     - 0
     - 52.72
     - 113.3
     - 90.29
     - 4.145
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 75.48
     - 18.25
     - 66.12
     - 74.87
     - 0.05476
     - 0.04825
     - 112.8
     - 39.82
     - 67.5 (50)
     - 7.606 (100)
     - 66.63 (iload_ua=50 vout=0.15)
     - 6.929 (iload_ua=100 vout=0.15)
     - 66.6 (-100)
     - 9.587
     - 56.89
     - 13.98
     - 1363
     - 2594
     - not run
     - not run
     - not run
     - 0.7624
     - 0.142
     - 68.98 (ramp_us=100)
     - 0
     - 37.33
     - 105
     - 97.68
     - 4.986
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 66.43
     - 12.44
     - 67.59
     - 62.29
     - 0.1062
     - 0.08181
     - 120.4
     - 36.63
     - 71.05 (50)
     - 8.753 (100)
     - 70.19 (iload_ua=50 vout=0.15)
     - 8.047 (iload_ua=100 vout=0.15)
     - 54.2 (-100)
     - 9.767
     - 59.6
     - 22.9
     - 681.1
     - 1414
     - not run
     - not run
     - not run
     - 0.8784
     - 0.1432
     - 77.56 (ramp_us=100)
     - 0
     - 59.81
     - 127.7
     - 113.8
     - 5.78
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 67.53
     - 12.81
     - 69.29
     - 70.68
     - 0.1059
     - 0.08274
     - 131.7
     - 36.73
     - 71.29 (50)
     - 9.024 (100)
     - 70.45 (iload_ua=50 vout=0.15)
     - 8.297 (iload_ua=100 vout=0.15)
     - 61.94 (-100)
     - 10.05
     - 57.3
     - 19.77
     - 880.5
     - 1825
     - not run
     - not run
     - not run
     - 0.7323
     - 0.1418
     - 63.47 (ramp_us=100)
     - 0
     - 46.34
     - 131.2
     - 118.8
     - 3.475
   * - ff_hot_bcs_1v32
     - ff, 125 C, 1.32 V, MIM bcs
     - 66.43
     - 14.4
     - 66.82
     - 69.17
     - 0.1091
     - 0.0899
     - 139.9
     - 37.84
     - 68.12 (50)
     - 8.831 (100)
     - 67.23 (iload_ua=50 vout=0.15)
     - 8.14 (iload_ua=100 vout=0.15)
     - 61.23 (-100)
     - 11.3
     - 56.14
     - 18.2
     - 887.6
     - 2034
     - 145.5 (sample 2), all 30 meet
     - not run
     - not run
     - 0.6595
     - 0.1292
     - 59.43 (ramp_us=100)
     - 0
     - 39.6
     - 112.7
     - 101.2
     - 1.888
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 74.97
     - 20.15
     - 64.1
     - 74.8
     - 0.05654
     - 0.05113
     - 121.2
     - 40.82
     - 63.85 (50)
     - 7.467 (100)
     - 62.89 (iload_ua=50 vout=0.15)
     - 6.805 (iload_ua=100 vout=0.15)
     - 67.51 (-100)
     - 10.68
     - 54.96
     - 12.55
     - 1374
     - 2788
     - not run
     - not run
     - not run
     - 0.7068
     - 0.1298
     - 63.9 (ramp_us=100)
     - 0
     - 32.44
     - 90.41
     - 76.6
     - 2.595
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 71.06
     - 15.1
     - 64.93
     - 64.12
     - 0.07033
     - 0.05614
     - 107.3
     - 38.39
     - 68.81 (50)
     - 7.92 (100)
     - 67.94 (iload_ua=50 vout=0.15)
     - 7.233 (iload_ua=100 vout=0.15)
     - 56.8 (-100)
     - 9.498
     - 64.66
     - 20
     - 844.3
     - 1737
     - not run
     - not run
     - not run
     - 0.9025
     - 0.1485
     - 79.96 (ramp_us=100)
     - 0
     - 57.91
     - 110.6
     - 98.5
     - 5.574
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 72.11
     - 15.62
     - 67.54
     - 73.31
     - 0.07105
     - 0.05927
     - 120.7
     - 38.47
     - 68.81 (50)
     - 8.139 (100)
     - 67.88 (iload_ua=50 vout=0.15)
     - 7.398 (iload_ua=100 vout=0.15)
     - 65.23 (-100)
     - 9.824
     - 61.31
     - 16.31
     - 1139
     - 2241
     - not run
     - not run
     - not run
     - 0.7439
     - 0.1469
     - 65.43 (ramp_us=100)
     - 0
     - 40.59
     - 114.7
     - 105.3
     - 3.898

The study, extracted
~~~~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-26 by ``make crossings`` (extracted, ``build/study/crossings_extracted``). Each cell is the worst value at that crossing, with the load in uA where the row has one, and the greatest where the row has no limit. A figure in bold marked miss misses its row, and every other figure meets it. A row of mismatch samples gives its worst sample and how many miss. 2 misses.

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
     - 74.97
     - 18.68
     - 58.72
     - 54.51
     - 0.06523
     - 0.04396
     - 90.36
     - 41.8
     - 66.51 (50)
     - 7.067 (50)
     - 66.02 (iload_ua=50 vout=0.15)
     - 6.51 (iload_ua=50 vout=0.15)
     - **45.2 (-100) miss**
     - 9.936
     - 65.96
     - 18.48
     - 857.7
     - 1888
     - not run
     - not run
     - not run
     - 0.948
     - 0.1787
     - 86.98 (ramp_us=100)
     - 0
     - 52.65
     - 115.4
     - 76.79
     - 2.621
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 74.97
     - 15.69
     - 65.88
     - 54.51
     - 0.06523
     - 0.04396
     - 90.36
     - 39.5
     - 73.1 (50)
     - 7.662 (50)
     - 72.56 (iload_ua=-50 vout=0.15)
     - 7.04 (iload_ua=50 vout=0.15)
     - **45.21 (-100) miss**
     - 8.327
     - 58.98
     - 18.52
     - 857.7
     - 1888
     - not run
     - not run
     - not run
     - 0.9455
     - 0.1854
     - 86.99 (ramp_us=100)
     - 0
     - 61.48
     - 144.3
     - 104.6
     - 2.657
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 76.09
     - 19.92
     - 61.18
     - 69.97
     - 0.05225
     - 0.04359
     - 99.19
     - 41.13
     - 64.11 (50)
     - 6.744 (100)
     - 63.14 (iload_ua=50 vout=0.15)
     - 6.162 (iload_ua=100 vout=0.15)
     - 61.95 (-100)
     - 10.24
     - 67.21
     - 15.57
     - 1069
     - 2237
     - not run
     - 6.24 (iload_ua=100 sample 9), all 30 meet
     - 68.04 (iload_ua=100 sample 30), all 30 meet
     - 0.8493
     - 0.175
     - 78.28 (ramp_us=100)
     - 0
     - 45.69
     - 89.25
     - 72.43
     - 5.01
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 76.09
     - 16.71
     - 67.73
     - 69.96
     - 0.05225
     - 0.04359
     - 99.19
     - 39.33
     - 70.94 (50)
     - 7.482 (100)
     - 70.38 (iload_ua=50 vout=0.15)
     - 6.854 (iload_ua=100 vout=0.15)
     - 61.95 (-100)
     - 8.569
     - 59.67
     - 15.63
     - 1069
     - 2237
     - not run
     - not run
     - not run
     - 0.8461
     - 0.1825
     - 78.3 (ramp_us=100)
     - 0
     - 55.75
     - 113.4
     - 107.7
     - 6.185
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 65.24
     - 14.32
     - 66.79
     - 63.84
     - 0.1095
     - 0.09002
     - 129.2
     - 38.2
     - 68.81 (50)
     - 8.434 (100)
     - 67.91 (iload_ua=50 vout=0.15)
     - 7.784 (iload_ua=100 vout=0.15)
     - 55.91 (-100)
     - 11.1
     - 57.4
     - 19.08
     - 701.5
     - 1642
     - not run
     - not run
     - not run
     - 0.7933
     - 0.1325
     - 72.62 (ramp_us=100)
     - 0
     - 41.77
     - 103.6
     - 95.26
     - 3.801
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 65.24
     - 11.96
     - 72.27
     - 63.81
     - 0.1095
     - 0.09002
     - 129.2
     - 36.43
     - 74.39 (50)
     - 9.21 (100)
     - 73.73 (iload_ua=50 vout=0.15)
     - 8.534 (iload_ua=100 vout=0.15)
     - 55.9 (-100)
     - 9.29
     - 56.04
     - 18.97
     - 701.5
     - 1642
     - not run
     - not run
     - not run
     - 0.8149
     - 0.143
     - 72.65 (ramp_us=100)
     - 0
     - 57.43
     - 132
     - 122.3
     - 5.119
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 67.99
     - 14.01
     - 66.04
     - 67.56
     - 0.1008
     - 0.0754
     - 119.3
     - 37.96
     - 68.5 (50)
     - 7.995 (100)
     - 67.47 (iload_ua=50 vout=0.15)
     - 7.315 (iload_ua=100 vout=0.15)
     - 59.29 (-100)
     - 10.84
     - 70.57
     - 20.99
     - 716
     - 1573
     - not run
     - not run
     - not run
     - 0.8095
     - 0.1591
     - 72.02 (ramp_us=100)
     - 0
     - 40.92
     - 112
     - 103.3
     - 4.158
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 74.49
     - 16.98
     - 70.22
     - 71.73
     - 0.05568
     - 0.04941
     - 114
     - 39.47
     - 71.35 (50)
     - 8.163 (100)
     - 70.78 (iload_ua=50 vout=0.15)
     - 7.503 (iload_ua=100 vout=0.15)
     - 64.62 (-100)
     - 8.955
     - 55.58
     - 12.45
     - 1226
     - 2522
     - not run
     - not run
     - not run
     - 0.7793
     - 0.1397
     - 70.3 (ramp_us=100)
     - 0
     - 45.93
     - 106.7
     - 102
     - 4.436
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 65.93
     - 12.12
     - 72.93
     - 66.92
     - 0.1091
     - 0.08966
     - 134.7
     - 36.51
     - 74.59 (50)
     - 9.421 (100)
     - 73.95 (iload_ua=50 vout=0.15)
     - 8.722 (iload_ua=100 vout=0.15)
     - 59 (-100)
     - 9.411
     - 53.81
     - 17.6
     - 800.6
     - 1850
     - not run
     - not run
     - not run
     - 0.7416
     - 0.1422
     - 65.39 (ramp_us=100)
     - 0
     - 54.46
     - 135.1
     - 125.1
     - 3.596
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 74.66
     - 18.01
     - 64.63
     - 65.51
     - 0.05611
     - 0.04476
     - 99.31
     - 40.26
     - 67.71 (50)
     - 7.229 (100)
     - 67.01 (iload_ua=50 vout=0.15)
     - 6.633 (iload_ua=50 vout=0.15)
     - 57.97 (-100)
     - 9.37
     - 59.05
     - 15.88
     - 913.3
     - 2120
     - not run
     - not run
     - not run
     - 0.8664
     - 0.1577
     - 80.85 (ramp_us=100)
     - 0
     - 52.31
     - 92.58
     - 88.83
     - 5.004
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 75.88
     - 18.63
     - 67.9
     - 74.49
     - 0.05388
     - 0.0479
     - 115.2
     - 40.33
     - 67.49 (50)
     - 7.47 (100)
     - 66.76 (iload_ua=50 vout=0.15)
     - 6.815 (iload_ua=100 vout=0.15)
     - 67.33 (-100)
     - 9.57
     - 57.18
     - 11.89
     - 1304
     - 2711
     - not run
     - not run
     - not run
     - 0.7007
     - 0.1546
     - 66.16 (ramp_us=100)
     - 0
     - 38.14
     - 99.96
     - 85.89
     - 2.728
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 66.46
     - 12.86
     - 69.09
     - 63.63
     - 0.1037
     - 0.08006
     - 120.6
     - 37.15
     - 71.49 (50)
     - 8.432 (100)
     - 70.63 (iload_ua=50 vout=0.15)
     - 7.728 (iload_ua=100 vout=0.15)
     - 56.23 (-100)
     - 9.898
     - 70.06
     - 20.63
     - 631
     - 1562
     - not run
     - not run
     - not run
     - 0.828
     - 0.1592
     - 74.52 (ramp_us=100)
     - 0
     - 52.29
     - 120.5
     - 111.9
     - 5.025
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 67.5
     - 13.15
     - 70.64
     - 69.48
     - 0.1041
     - 0.08178
     - 132
     - 37.22
     - 71.91 (50)
     - 8.838 (100)
     - 71.14 (iload_ua=50 vout=0.15)
     - 8.127 (iload_ua=100 vout=0.15)
     - 61.93 (-100)
     - 10.13
     - 57.52
     - 17.68
     - 848.5
     - 1958
     - not run
     - not run
     - not run
     - 0.6901
     - 0.1577
     - 60.98 (ramp_us=100)
     - 0
     - 49.38
     - 127.7
     - 117.9
     - 1.895
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 74.15
     - 17.51
     - 64.42
     - 61.21
     - 0.05591
     - 0.04551
     - 97.82
     - 40.12
     - 69.85 (50)
     - 7.698 (50)
     - 69.33 (iload_ua=50 vout=0.15)
     - 7.086 (iload_ua=50 vout=0.15)
     - 54.2 (-100)
     - 9.251
     - 56.61
     - 16.45
     - 1012
     - 1958
     - not run
     - not run
     - not run
     - 0.9377
     - 0.146
     - 84.29 (ramp_us=100)
     - 0
     - 53.37
     - 111.2
     - 90.14
     - 3.416
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 75.48
     - 18.5
     - 67.71
     - 74.86
     - 0.05476
     - 0.04825
     - 112.8
     - 40.23
     - 68.75 (50)
     - 7.678 (100)
     - 68 (iload_ua=50 vout=0.15)
     - 7.023 (iload_ua=100 vout=0.15)
     - 66.6 (-100)
     - 9.679
     - 55.77
     - 12.53
     - 1363
     - 2594
     - not run
     - not run
     - not run
     - 0.7613
     - 0.1455
     - 68.98 (ramp_us=100)
     - 0
     - 38.31
     - 102.4
     - 97.58
     - 3.638
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 66.43
     - 12.61
     - 69.12
     - 62.3
     - 0.1062
     - 0.08181
     - 120.4
     - 37.01
     - 72.28 (50)
     - 8.672 (100)
     - 71.48 (iload_ua=50 vout=0.15)
     - 8.012 (iload_ua=100 vout=0.15)
     - 54.2 (-100)
     - 9.82
     - 67.89
     - 21.18
     - 681.1
     - 1414
     - not run
     - not run
     - not run
     - 0.8786
     - 0.1453
     - 77.56 (ramp_us=100)
     - 0
     - 61.12
     - 125.6
     - 113
     - 4.75
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 67.53
     - 12.99
     - 70.69
     - 70.73
     - 0.1059
     - 0.08273
     - 131.7
     - 37.13
     - 72.49 (50)
     - 9.01 (100)
     - 71.73 (iload_ua=50 vout=0.15)
     - 8.307 (iload_ua=100 vout=0.15)
     - 61.94 (-100)
     - 10.1
     - 56.37
     - 18.14
     - 880.5
     - 1825
     - not run
     - not run
     - not run
     - 0.733
     - 0.1438
     - 63.47 (ramp_us=100)
     - 0
     - 48.24
     - 129.2
     - 118.4
     - 2.524
   * - ff_hot_bcs_1v32
     - ff, 125 C, 1.32 V, MIM bcs
     - 66.44
     - 14.63
     - 68.29
     - 69.18
     - 0.1091
     - 0.08988
     - 139.9
     - 38.28
     - 69.38 (50)
     - 8.803 (100)
     - 68.6 (iload_ua=50 vout=0.15)
     - 8.145 (iload_ua=100 vout=0.15)
     - 61.23 (-100)
     - 11.36
     - 55.27
     - 16.58
     - 887.6
     - 2034
     - 145.4 (sample 26), all 30 meet
     - not run
     - not run
     - 0.66
     - 0.1312
     - 59.43 (ramp_us=100)
     - 0
     - 40.81
     - 110.3
     - 101
     - 1.312
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 74.98
     - 20.47
     - 65.7
     - 74.78
     - 0.05654
     - 0.05113
     - 121.2
     - 41.28
     - 65.16 (50)
     - 7.558 (100)
     - 64.35 (iload_ua=50 vout=0.15)
     - 6.921 (iload_ua=100 vout=0.15)
     - 67.51 (-100)
     - 10.8
     - 53.72
     - 10.98
     - 1374
     - 2788
     - not run
     - not run
     - not run
     - 0.7053
     - 0.1333
     - 63.9 (ramp_us=100)
     - 0
     - 33.15
     - 87.83
     - 74.09
     - 1.77
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 71.06
     - 15.32
     - 66.63
     - 64.12
     - 0.07033
     - 0.05614
     - 107.3
     - 38.78
     - 70.1 (50)
     - 7.905 (100)
     - 69.31 (iload_ua=50 vout=0.15)
     - 7.253 (iload_ua=100 vout=0.15)
     - 56.8 (-100)
     - 9.587
     - 63.47
     - 18.35
     - 844.3
     - 1737
     - not run
     - not run
     - not run
     - 0.9017
     - 0.1503
     - 79.96 (ramp_us=100)
     - 0
     - 58.84
     - 108.2
     - 98.05
     - 4.66
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 72.11
     - 15.84
     - 69.04
     - 73.34
     - 0.07104
     - 0.05927
     - 120.7
     - 38.88
     - 70.06 (50)
     - 8.187 (100)
     - 69.26 (iload_ua=50 vout=0.15)
     - 7.478 (iload_ua=100 vout=0.15)
     - 65.23 (-100)
     - 9.906
     - 60.46
     - 14.74
     - 1139
     - 2241
     - not run
     - not run
     - not run
     - 0.7434
     - 0.1487
     - 65.43 (ramp_us=100)
     - 0
     - 41.86
     - 112.3
     - 105.4
     - 2.836
