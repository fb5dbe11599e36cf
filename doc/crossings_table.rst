.. Written by make crossings (python3 -m rapt.study.crossings) from the runs named below;
   change the study or the design, not this file

The study, schematic
~~~~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-25 by ``make crossings`` (schematic, ``build/study/crossings``). Each cell is the worst value at that crossing, with the load in uA where the row has one. A figure in bold marked miss misses its row, and every other figure meets it. 0 misses.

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
     - 74.92
     - 18.52
     - 59.47
     - 53.14
     - 0.06726
     - 0.04369
     - 88.49
     - 40.79
     - 67.14 (50)
     - 7.608 (50)
     - 10.05
     - 58.02
     - 19.03
     - 813.1
     - 1888
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 74.92
     - 15.54
     - 66.4
     - 53.14
     - 0.06726
     - 0.04369
     - 88.49
     - 38.49
     - 73.46 (50)
     - 8.118 (50)
     - 8.389
     - 57.4
     - 19.12
     - 813.1
     - 1888
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 76.47
     - 20.38
     - 61.68
     - 64.6
     - 0.05274
     - 0.0419
     - 100.3
     - 40.74
     - 63.42 (50)
     - 7.007 (50)
     - 10.55
     - 65.88
     - 15.31
     - 1014
     - 2237
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 76.47
     - 17.12
     - 67.99
     - 64.59
     - 0.05274
     - 0.0419
     - 100.3
     - 38.8
     - 70.27 (50)
     - 7.669 (50)
     - 8.763
     - 58.97
     - 15.44
     - 1014
     - 2237
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 66.64
     - 15.36
     - 65.72
     - 58.54
     - 0.1064
     - 0.08362
     - 134.9
     - 38.02
     - 67.09 (50)
     - 8.635 (100)
     - 12.52
     - 56.59
     - 18.22
     - 671.3
     - 1648
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 66.64
     - 12.89
     - 71.29
     - 58.53
     - 0.1064
     - 0.08362
     - 134.9
     - 36.15
     - 72.95 (50)
     - 9.419 (100)
     - 10.43
     - 55.99
     - 18.23
     - 671.3
     - 1648
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 68.78
     - 14.77
     - 65.43
     - 61.41
     - 0.1001
     - 0.07124
     - 122.7
     - 37.65
     - 67.16 (50)
     - 8.199 (100)
     - 11.9
     - 69.06
     - 20.37
     - 682.7
     - 1575
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 75.73
     - 18.35
     - 68.98
     - 66.83
     - 0.05579
     - 0.04494
     - 122.3
     - 39.42
     - 68.69 (50)
     - 8.084 (100)
     - 9.474
     - 56.03
     - 11.49
     - 1165
     - 2522
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 67.81
     - 13.4
     - 71.39
     - 61.61
     - 0.1055
     - 0.08087
     - 144.5
     - 36.47
     - 72.48 (50)
     - 9.562 (100)
     - 10.68
     - 55.11
     - 16.47
     - 764.8
     - 1854
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 75
     - 18.3
     - 65.13
     - 61.1
     - 0.05698
     - 0.0435
     - 99.75
     - 39.7
     - 67.29 (50)
     - 7.5 (50)
     - 9.615
     - 58.14
     - 15.8
     - 866.1
     - 2120
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 77.07
     - 20.02
     - 66.57
     - 69.82
     - 0.05414
     - 0.0427
     - 125.2
     - 40.39
     - 63.95 (50)
     - 7.348 (100)
     - 10.12
     - 58.21
     - 10.8
     - 1237
     - 2711
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 67.3
     - 13.51
     - 68.55
     - 58.25
     - 0.1028
     - 0.07608
     - 123.5
     - 36.69
     - 70.34 (50)
     - 8.669 (100)
     - 10.81
     - 67.27
     - 20.17
     - 602.3
     - 1565
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 69.24
     - 14.54
     - 68.78
     - 64.05
     - 0.1022
     - 0.07321
     - 142.6
     - 37.26
     - 69.21 (50)
     - 8.935 (100)
     - 11.26
     - 57.73
     - 16.37
     - 808.2
     - 1958
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 74.46
     - 17.82
     - 64.58
     - 58.04
     - 0.05677
     - 0.04432
     - 98.02
     - 39.55
     - 69.5 (50)
     - 7.981 (50)
     - 9.696
     - 55.45
     - 16.48
     - 960.1
     - 1958
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 76.7
     - 20.05
     - 66.35
     - 69.45
     - 0.05489
     - 0.04345
     - 122
     - 40.28
     - 65.57 (50)
     - 7.549 (100)
     - 10.31
     - 56.59
     - 11.46
     - 1294
     - 2593
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 67.21
     - 13.25
     - 68.57
     - 57.44
     - 0.1049
     - 0.07812
     - 123
     - 36.58
     - 71.28 (50)
     - 8.963 (100)
     - 10.83
     - 57.56
     - 20.77
     - 651.2
     - 1419
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 69.25
     - 14.39
     - 68.99
     - 64.61
     - 0.1033
     - 0.0744
     - 142
     - 37.2
     - 70.1 (50)
     - 9.108 (100)
     - 11.48
     - 56.46
     - 16.85
     - 840.2
     - 1828
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 76.6
     - 22.44
     - 63.56
     - 70.56
     - 0.05687
     - 0.04455
     - 135.5
     - 41.63
     - 60.68 (50)
     - 7.313 (100)
     - 11.71
     - 55.59
     - 9.699
     - 1305
     - 2788
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 71.49
     - 15.76
     - 66.6
     - 59.51
     - 0.07075
     - 0.05419
     - 108.3
     - 38.26
     - 69.39 (50)
     - 8.219 (100)
     - 10.19
     - 62.26
     - 18.19
     - 801.9
     - 1737
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 73.47
     - 17.29
     - 67.44
     - 67.5
     - 0.07096
     - 0.05328
     - 130.4
     - 38.92
     - 67.13 (50)
     - 8.163 (100)
     - 10.71
     - 60.38
     - 13.59
     - 1082
     - 2240

The study, routed
~~~~~~~~~~~~~~~~~

Run with ``signoff sim`` on 2026-12-25 by ``make crossings`` (routed, ``build/study/crossings_routed``). Each cell is the worst value at that crossing, with the load in uA where the row has one. A figure in bold marked miss misses its row, and every other figure meets it. 0 misses.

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
     - 74.92
     - 18.22
     - 55.93
     - 53.14
     - 0.06726
     - 0.04369
     - 88.49
     - 40.36
     - 64.94 (50)
     - 6.878 (50)
     - 9.767
     - 69.22
     - 21.37
     - 813.1
     - 1888
   * - ss_cold_wcs_1v08
     - ss, -40 C, 1.08 V, MIM wcs
     - 74.92
     - 15.38
     - 63.53
     - 53.14
     - 0.06726
     - 0.04369
     - 88.49
     - 38.15
     - 71.76 (50)
     - 7.439 (50)
     - 8.194
     - 69.61
     - 21.25
     - 813.1
     - 1888
   * - ss_cold_bcs_1v20
     - ss, -40 C, 1.2 V, MIM bcs
     - 76.47
     - 20.18
     - 58.16
     - 64.6
     - 0.05274
     - 0.0419
     - 100.3
     - 40.26
     - 60.61 (50)
     - 6.14 (100)
     - 10.32
     - 72.03
     - 17.46
     - 1014
     - 2237
   * - ss_cold_wcs_1v20
     - ss, -40 C, 1.2 V, MIM wcs
     - 76.47
     - 17
     - 65.21
     - 64.59
     - 0.05274
     - 0.0419
     - 100.3
     - 38.41
     - 68.13 (50)
     - 6.866 (50)
     - 8.606
     - 72.25
     - 17.38
     - 1014
     - 2237
   * - ff_hot_bcs_1v08
     - ff, 125 C, 1.08 V, MIM bcs
     - 66.64
     - 15.16
     - 63.12
     - 58.54
     - 0.1064
     - 0.08362
     - 134.9
     - 37.55
     - 64.81 (50)
     - 7.77 (100)
     - 12.19
     - 70
     - 20.37
     - 671.3
     - 1648
   * - ff_hot_wcs_1v08
     - ff, 125 C, 1.08 V, MIM wcs
     - 66.64
     - 12.75
     - 69.19
     - 58.53
     - 0.1064
     - 0.08362
     - 134.9
     - 35.77
     - 71.13 (50)
     - 8.578 (100)
     - 10.2
     - 60.38
     - 20.15
     - 671.3
     - 1648
   * - ss_hot_bcs_1v20
     - ss, 125 C, 1.2 V, MIM bcs
     - 68.78
     - 14.59
     - 62.59
     - 61.41
     - 0.1001
     - 0.07125
     - 122.7
     - 37.18
     - 64.72 (50)
     - 7.328 (100)
     - 11.6
     - 75.58
     - 22.77
     - 682.7
     - 1575
   * - ff_cold_wcs_1v20
     - ff, -40 C, 1.2 V, MIM wcs
     - 75.73
     - 18.22
     - 66.51
     - 66.83
     - 0.05579
     - 0.04494
     - 122.3
     - 39.02
     - 66.42 (50)
     - 7.205 (100)
     - 9.296
     - 60.29
     - 13.4
     - 1165
     - 2522
   * - ff_hot_wcs_1v20
     - ff, 125 C, 1.2 V, MIM wcs
     - 67.81
     - 13.27
     - 69.28
     - 61.6
     - 0.1055
     - 0.08087
     - 144.5
     - 36.09
     - 70.58 (50)
     - 8.663 (100)
     - 10.48
     - 59.62
     - 18.32
     - 764.8
     - 1854
   * - sf_cold_1v08
     - sf, -40 C, 1.08 V, MIM typ
     - 75
     - 18.14
     - 62.07
     - 61.1
     - 0.05698
     - 0.04349
     - 99.75
     - 39.27
     - 64.99 (50)
     - 6.711 (50)
     - 9.429
     - 71.55
     - 17.86
     - 866.1
     - 2120
   * - sf_cold_1v32
     - sf, -40 C, 1.32 V, MIM typ
     - 77.07
     - 19.9
     - 63.71
     - 69.82
     - 0.05414
     - 0.0427
     - 125.2
     - 39.94
     - 61.02 (50)
     - 6.359 (100)
     - 9.902
     - 71.08
     - 12.98
     - 1237
     - 2711
   * - sf_hot_1v08
     - sf, 125 C, 1.08 V, MIM typ
     - 67.3
     - 13.35
     - 66.07
     - 58.25
     - 0.1028
     - 0.07608
     - 123.5
     - 36.28
     - 68.23 (50)
     - 7.822 (100)
     - 10.55
     - 74.87
     - 22.43
     - 602.3
     - 1565
   * - sf_hot_1v32
     - sf, 125 C, 1.32 V, MIM typ
     - 69.24
     - 14.39
     - 66.32
     - 64.05
     - 0.1022
     - 0.07321
     - 142.6
     - 36.85
     - 66.92 (50)
     - 7.966 (100)
     - 11.05
     - 71.03
     - 18.61
     - 808.2
     - 1958
   * - fs_cold_1v08
     - fs, -40 C, 1.08 V, MIM typ
     - 74.46
     - 17.63
     - 61.63
     - 58.04
     - 0.05677
     - 0.04432
     - 98.02
     - 39.14
     - 67.5 (50)
     - 7.241 (50)
     - 9.455
     - 66.47
     - 18.49
     - 960.1
     - 1958
   * - fs_cold_1v32
     - fs, -40 C, 1.32 V, MIM typ
     - 76.7
     - 19.9
     - 63.5
     - 69.45
     - 0.05489
     - 0.04345
     - 122
     - 39.85
     - 62.9 (50)
     - 6.626 (100)
     - 10.09
     - 68.72
     - 13.48
     - 1294
     - 2593
   * - fs_hot_1v08
     - fs, 125 C, 1.08 V, MIM typ
     - 67.21
     - 13.09
     - 66.16
     - 57.44
     - 0.1049
     - 0.07812
     - 123
     - 36.18
     - 69.34 (50)
     - 8.143 (100)
     - 10.54
     - 72.59
     - 22.96
     - 651.2
     - 1419
   * - fs_hot_1v32
     - fs, 125 C, 1.32 V, MIM typ
     - 69.25
     - 14.23
     - 66.61
     - 64.61
     - 0.1033
     - 0.0744
     - 142
     - 36.78
     - 67.94 (50)
     - 8.173 (100)
     - 11.26
     - 60.47
     - 18.86
     - 840.2
     - 1828
   * - ff_cold_bcs_1v32
     - ff, -40 C, 1.32 V, MIM bcs
     - 76.6
     - 22.27
     - 60.52
     - 70.54
     - 0.05687
     - 0.04455
     - 135.5
     - 41.14
     - 57.55 (50)
     - 6.303 (100)
     - 11.43
     - 66.63
     - 11.65
     - 1305
     - 2788
   * - tt_1v08
     - tt, 27 C, 1.08 V, MIM typ
     - 71.49
     - 15.6
     - 63.86
     - 59.51
     - 0.07075
     - 0.05419
     - 108.3
     - 37.85
     - 67.28 (50)
     - 7.394 (100)
     - 9.942
     - 67.03
     - 20.32
     - 801.9
     - 1737
   * - tt_1v32
     - tt, 27 C, 1.32 V, MIM typ
     - 73.47
     - 17.14
     - 64.8
     - 67.5
     - 0.07095
     - 0.05328
     - 130.4
     - 38.49
     - 64.65 (50)
     - 7.22 (100)
     - 10.49
     - 66.24
     - 15.72
     - 1082
     - 2240
