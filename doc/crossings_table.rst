.. Written by make crossings (python3 -m rapt.study.crossings) from the runs named below;
   change the study or the design, not this file

The study, schematic
~~~~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-25 by ``make crossings`` (schematic, ``build/study/crossings``). Each cell is the worst value at that crossing, with the load in uA where the row has one. A figure in bold marked miss misses its row, and every other figure meets it. 22 misses.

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
     - sink (uA, at least 85)
     - source (uA, at least 85)
   * - ss_cold_bcs_1v08
     - ss, -40 C, 1.08 V, MIM bcs
     - 71.23
     - 17.91
     - 65.77
     - **45.33 miss**
     - 0.07941
     - 0.0536
     - 83.49
     - 44.25
     - 74.7 (-50)
     - **5.839 (100) miss**
     - 11.55
     - 61.41
     - 15.28
     - 806.5
     - 1882
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 71.23
     - 15
     - 74.02
     - **45.33 miss**
     - 0.07941
     - 0.0536
     - 83.49
     - 43.8
     - 80.02 (-50)
     - **4.852 (100) miss**
     - 9.311
     - 79.5
     - 14.26
     - 806.5
     - 1882
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 73.47
     - 20.97
     - 67.52
     - 60.37
     - 0.05968
     - 0.05132
     - 94.06
     - 53.74
     - 74.47 (-50)
     - **4.445 (100) miss**
     - 13.83
     - 77.3
     - 12.74
     - 1014
     - 2237
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 73.47
     - 17.49
     - 75.35
     - 60.37
     - 0.05968
     - 0.05132
     - 94.06
     - 51.58
     - 79.63 (-50)
     - **3.851 (100) miss**
     - 11.52
     - 89.78
     - 12.01
     - 1014
     - 2237
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 63.17
     - 16.04
     - 71.98
     - 54.15
     - 0.1311
     - 0.1002
     - 127.9
     - 49.14
     - 73.96 (-50)
     - **5.86 (100) miss**
     - 15.37
     - 75.89
     - 16.19
     - 660.4
     - 1631
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 63.17
     - 13.39
     - 78.6
     - 54.15
     - 0.1311
     - 0.1002
     - 127.9
     - 47.51
     - 79.46 (-50)
     - **5.635 (100) miss**
     - 12.98
     - 82.88
     - 15.35
     - 660.4
     - 1631
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 65.93
     - 15.43
     - 72.05
     - 57.51
     - 0.1154
     - 0.08612
     - 116
     - 49.85
     - 74.91 (-50)
     - **5.194 (100) miss**
     - 14.65
     - 87.39
     - 18.13
     - 672.7
     - 1561
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 72.64
     - 18.94
     - 76.4
     - 62.37
     - 0.06161
     - 0.05525
     - 114
     - 52.86
     - 78.52 (-50)
     - **4.603 (100) miss**
     - 13.05
     - 74.05
     - 9.271
     - 1165
     - 2521
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 64.51
     - 13.98
     - 79.12
     - 57.64
     - 0.1251
     - 0.09725
     - 136.8
     - 48.91
     - 79.49 (-50)
     - **5.61 (100) miss**
     - 13.69
     - 81.66
     - 13.88
     - 758.2
     - 1844
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 71.73
     - 18.73
     - 71.03
     - 56.45
     - 0.06421
     - 0.05283
     - 93.58
     - 51.48
     - 76.95 (-50)
     - **4.598 (100) miss**
     - 12.29
     - 77.02
     - 12.87
     - 865
     - 2118
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 74.19
     - 21.06
     - 73.56
     - 64.95
     - 0.05969
     - 0.05344
     - 115.3
     - 54.56
     - 76.21 (-50)
     - **4.156 (100) miss**
     - 14.19
     - 77.1
     - 9.264
     - 1237
     - 2710
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 64
     - 14.08
     - 75.37
     - 53.54
     - 0.1217
     - 0.09184
     - 116.8
     - 47.73
     - 77.63 (-50)
     - **5.173 (100) miss**
     - 13.41
     - 86.97
     - 17.62
     - 590.4
     - 1549
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 66.24
     - 15.31
     - 76.49
     - 60.06
     - 0.116
     - 0.08938
     - 134.3
     - 50.29
     - 77.4 (-50)
     - **5.188 (100) miss**
     - 14.91
     - 84.4
     - 14.45
     - 804.5
     - 1953
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 71.1
     - 17.7
     - 71.64
     - 50.66
     - 0.06476
     - 0.05402
     - 92.61
     - 48.41
     - 77.52 (-50)
     - **5.257 (100) miss**
     - 11.45
     - 72.18
     - 12.73
     - 955.3
     - 1954
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 73.89
     - 20.77
     - 73.78
     - 64.92
     - 0.06063
     - 0.05386
     - 113.5
     - 54.27
     - 76.49 (-50)
     - **4.407 (100) miss**
     - 14.33
     - 74.71
     - 9.433
     - 1294
     - 2593
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 64
     - 13.57
     - 75.73
     - 50.79
     - 0.1271
     - 0.09423
     - 116.6
     - 46.5
     - 77.55 (-50)
     - **5.711 (100) miss**
     - 13.22
     - 83.74
     - 17.64
     - 637
     - 1398
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 66.41
     - 15.01
     - 76.74
     - 60.88
     - 0.1183
     - 0.09043
     - 134.3
     - 50.29
     - 77.31 (-50)
     - **5.493 (100) miss**
     - 14.74
     - 82.46
     - 14.46
     - 834.7
     - 1819
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 73.67
     - 23.65
     - 69.91
     - 65.56
     - 0.0622
     - 0.05565
     - 125.3
     - 56.17
     - 72.58 (50)
     - **4.761 (100) miss**
     - 16.3
     - 67.99
     - 8.523
     - 1305
     - 2787
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 68.39
     - 16.12
     - 73.32
     - 53.53
     - 0.08046
     - 0.06575
     - 102.2
     - 49.16
     - 77.55 (-50)
     - **5.138 (100) miss**
     - 12.71
     - 82.25
     - 14.9
     - 794.9
     - 1729
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 70.69
     - 18.07
     - 74.97
     - 63.33
     - 0.07826
     - 0.06583
     - 121.9
     - 52.64
     - 76.91 (-50)
     - **4.843 (100) miss**
     - 14.7
     - 82.15
     - 11.44
     - 1082
     - 2239

The study, routed
~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-25 by ``make crossings`` (routed, ``build/study/crossings_routed``). Each cell is the worst value at that crossing, with the load in uA where the row has one. A figure in bold marked miss misses its row, and every other figure meets it. 22 misses.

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
     - sink (uA, at least 85)
     - source (uA, at least 85)
   * - ss_cold_bcs_1v08
     - ss, -40 C, 1.08 V, MIM bcs
     - 71.23
     - 17.49
     - 61.26
     - **45.33 miss**
     - 0.07941
     - 0.0536
     - 83.49
     - 44.12
     - 70.76 (-50)
     - **5.078 (100) miss**
     - 11.21
     - 74.29
     - 18.82
     - 806.5
     - 1882
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 71.23
     - 14.78
     - 70.38
     - **45.33 miss**
     - 0.07941
     - 0.0536
     - 83.49
     - 43.49
     - 76.86 (-50)
     - **3.96 (100) miss**
     - 8.927
     - 94.72
     - 17.55
     - 806.5
     - 1882
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 73.47
     - 20.72
     - 63
     - 60.37
     - 0.05968
     - 0.05132
     - 94.06
     - 51.47
     - 70.6 (-50)
     - **3.509 (100) miss**
     - 13.3
     - 93.66
     - 15.91
     - 1014
     - 2237
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 73.47
     - 17.35
     - 71.9
     - 60.37
     - 0.05968
     - 0.05132
     - 94.06
     - 49.66
     - 76.54 (-50)
     - **2.774 (100) miss**
     - 11.15
     - 114.3
     - 14.99
     - 1014
     - 2237
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 63.17
     - 15.79
     - 68.72
     - 54.15
     - 0.1311
     - 0.1002
     - 127.9
     - 47.53
     - 70.55 (-50)
     - **5.061 (100) miss**
     - 14.66
     - 84.45
     - 19.56
     - 660.4
     - 1631
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 63.17
     - 13.23
     - 76.04
     - 54.15
     - 0.1311
     - 0.1002
     - 127.9
     - 46.05
     - 76.72 (-50)
     - **4.785 (100) miss**
     - 12.6
     - 99.49
     - 18.6
     - 660.4
     - 1631
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 65.93
     - 15.2
     - 68.42
     - 57.51
     - 0.1154
     - 0.08612
     - 116
     - 47.86
     - 71.27 (-50)
     - **4.334 (100) miss**
     - 13.93
     - 98.13
     - 21.96
     - 672.7
     - 1561
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 72.64
     - 18.79
     - 73.49
     - 62.37
     - 0.06161
     - 0.05525
     - 114
     - 50.75
     - 75.67 (-50)
     - **3.517 (100) miss**
     - 12.54
     - 95.88
     - 11.63
     - 1165
     - 2521
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 64.51
     - 13.83
     - 76.6
     - 57.64
     - 0.1251
     - 0.09725
     - 136.8
     - 47.17
     - 76.77 (-50)
     - **4.682 (100) miss**
     - 13.21
     - 98.58
     - 17.02
     - 758.2
     - 1844
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 71.73
     - 18.53
     - 67.13
     - 56.45
     - 0.0642
     - 0.05283
     - 93.58
     - 49.82
     - 73.62 (-50)
     - **3.637 (100) miss**
     - 11.89
     - 92.68
     - 15.99
     - 865
     - 2118
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 74.19
     - 20.94
     - 70.08
     - 64.94
     - 0.05969
     - 0.05344
     - 115.3
     - 52.03
     - 73.03 (-50)
     - **3.04 (100) miss**
     - 13.74
     - 100.8
     - 11.84
     - 1237
     - 2710
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 64
     - 13.9
     - 72.23
     - 53.54
     - 0.1217
     - 0.09184
     - 116.8
     - 46.26
     - 74.48 (-50)
     - **4.344 (100) miss**
     - 12.89
     - 105.6
     - 21.29
     - 590.4
     - 1549
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 66.24
     - 15.14
     - 73.5
     - 60.06
     - 0.116
     - 0.08937
     - 134.3
     - 48.22
     - 74.28 (-50)
     - **4.223 (100) miss**
     - 14.18
     - 103
     - 17.83
     - 804.5
     - 1953
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 71.1
     - 17.44
     - 67.98
     - 50.66
     - 0.06476
     - 0.05402
     - 92.61
     - 47.62
     - 74.15 (-50)
     - **4.384 (100) miss**
     - 10.97
     - 80.58
     - 15.71
     - 955.3
     - 1954
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 73.89
     - 20.62
     - 70.37
     - 64.91
     - 0.06064
     - 0.05386
     - 113.5
     - 51.79
     - 73.22 (-50)
     - **3.357 (100) miss**
     - 13.73
     - 97.12
     - 11.92
     - 1294
     - 2593
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 64
     - 13.36
     - 72.75
     - 50.79
     - 0.1271
     - 0.09424
     - 116.6
     - 45.36
     - 74.39 (-50)
     - **4.938 (100) miss**
     - 12.8
     - 93.61
     - 21.23
     - 637
     - 1398
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 66.41
     - 14.83
     - 73.85
     - 60.88
     - 0.1183
     - 0.09043
     - 134.3
     - 48.18
     - 74.21 (-50)
     - **4.578 (100) miss**
     - 14.08
     - 100.1
     - 17.77
     - 834.7
     - 1819
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 73.67
     - 23.47
     - 66.21
     - 65.54
     - 0.0622
     - 0.05565
     - 125.3
     - 53.29
     - 69.39 (-50)
     - **3.711 (100) miss**
     - 15.68
     - 83.22
     - 10.86
     - 1305
     - 2787
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 68.39
     - 15.9
     - 69.89
     - 53.53
     - 0.08046
     - 0.06576
     - 102.2
     - 47.82
     - 74.28 (-50)
     - **4.256 (100) miss**
     - 12.36
     - 92.39
     - 18.35
     - 794.9
     - 1729
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 70.69
     - 17.9
     - 71.77
     - 63.32
     - 0.07826
     - 0.06583
     - 121.9
     - 50.31
     - 73.72 (-50)
     - **3.833 (100) miss**
     - 14.04
     - 99.37
     - 14.4
     - 1082
     - 2239
