# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_p_l1p0_w7p13_r4x21x5x5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_p_l1p0_w7p13_r4x21x5x5 0 0 ;
  SIZE 88.135 BY 15.330 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 0.670 0.670 ;
    END
  END B
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 12.910 0.910 13.210 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 3.320 0.910 3.620 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.720 0.910 3.020 ;
    END
  END OUT2
  PIN OUT3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.120 0.910 2.420 ;
    END
  END OUT3
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 13.510 0.910 13.810 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 87.825 0.670 ;
      RECT 0.310 0.670 0.670 14.660 ;
      RECT 87.465 0.670 87.825 15.020 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 2.865 1.525 3.155 1.815 ;
      RECT 4.245 1.525 4.535 1.815 ;
      RECT 5.145 1.525 5.435 1.815 ;
      RECT 7.425 1.525 7.715 1.815 ;
      RECT 9.705 1.525 9.995 1.815 ;
      RECT 11.985 1.525 12.275 1.815 ;
      RECT 14.265 1.525 14.555 1.815 ;
      RECT 16.545 1.525 16.835 1.815 ;
      RECT 18.825 1.525 19.115 1.815 ;
      RECT 21.105 1.525 21.395 1.815 ;
      RECT 23.385 1.525 23.675 1.815 ;
      RECT 25.665 1.525 25.955 1.815 ;
      RECT 27.945 1.525 28.235 1.815 ;
      RECT 30.225 1.525 30.515 1.815 ;
      RECT 32.505 1.525 32.795 1.815 ;
      RECT 34.785 1.525 35.075 1.815 ;
      RECT 37.065 1.525 37.355 1.815 ;
      RECT 39.345 1.525 39.635 1.815 ;
      RECT 41.625 1.525 41.915 1.815 ;
      RECT 43.905 1.525 44.195 1.815 ;
      RECT 46.185 1.525 46.475 1.815 ;
      RECT 48.465 1.525 48.755 1.815 ;
      RECT 50.745 1.525 51.035 1.815 ;
      RECT 53.025 1.525 53.315 1.815 ;
      RECT 55.305 1.525 55.595 1.815 ;
      RECT 57.585 1.525 57.875 1.815 ;
      RECT 59.865 1.525 60.155 1.815 ;
      RECT 62.145 1.525 62.435 1.815 ;
      RECT 64.425 1.525 64.715 1.815 ;
      RECT 66.705 1.525 66.995 1.815 ;
      RECT 68.985 1.525 69.275 1.815 ;
      RECT 71.265 1.525 71.555 1.815 ;
      RECT 73.545 1.525 73.835 1.815 ;
      RECT 75.825 1.525 76.115 1.815 ;
      RECT 78.105 1.525 78.395 1.815 ;
      RECT 80.385 1.525 80.675 1.815 ;
      RECT 82.665 1.525 82.955 1.815 ;
      RECT 84.945 1.525 85.235 1.815 ;
      RECT 86.325 1.525 86.615 1.815 ;
      RECT 1.580 1.815 1.740 13.515 ;
      RECT 2.930 1.815 3.090 11.980 ;
      RECT 4.310 1.815 4.470 11.980 ;
      RECT 5.210 1.815 5.370 11.980 ;
      RECT 7.490 1.815 7.650 11.980 ;
      RECT 9.770 1.815 9.930 11.980 ;
      RECT 12.050 1.815 12.210 11.980 ;
      RECT 14.330 1.815 14.490 11.980 ;
      RECT 16.610 1.815 16.770 11.980 ;
      RECT 18.890 1.815 19.050 11.980 ;
      RECT 21.170 1.815 21.330 11.980 ;
      RECT 23.450 1.815 23.610 11.980 ;
      RECT 25.730 1.815 25.890 11.980 ;
      RECT 28.010 1.815 28.170 11.980 ;
      RECT 30.290 1.815 30.450 11.980 ;
      RECT 32.570 1.815 32.730 11.980 ;
      RECT 34.850 1.815 35.010 11.980 ;
      RECT 37.130 1.815 37.290 11.980 ;
      RECT 39.410 1.815 39.570 11.980 ;
      RECT 41.690 1.815 41.850 11.980 ;
      RECT 43.970 1.815 44.130 11.980 ;
      RECT 46.250 1.815 46.410 11.980 ;
      RECT 48.530 1.815 48.690 11.980 ;
      RECT 50.810 1.815 50.970 11.980 ;
      RECT 53.090 1.815 53.250 11.980 ;
      RECT 55.370 1.815 55.530 11.980 ;
      RECT 57.650 1.815 57.810 11.980 ;
      RECT 59.930 1.815 60.090 11.980 ;
      RECT 62.210 1.815 62.370 11.980 ;
      RECT 64.490 1.815 64.650 11.980 ;
      RECT 66.770 1.815 66.930 11.980 ;
      RECT 69.050 1.815 69.210 11.980 ;
      RECT 71.330 1.815 71.490 11.980 ;
      RECT 73.610 1.815 73.770 11.980 ;
      RECT 75.890 1.815 76.050 11.980 ;
      RECT 78.170 1.815 78.330 11.980 ;
      RECT 80.450 1.815 80.610 11.980 ;
      RECT 82.730 1.815 82.890 11.980 ;
      RECT 85.010 1.815 85.170 11.980 ;
      RECT 86.390 1.815 86.550 11.980 ;
      RECT 13.365 2.125 13.655 2.415 ;
      RECT 29.325 2.125 29.615 2.415 ;
      RECT 47.565 2.125 47.855 2.415 ;
      RECT 63.525 2.125 63.815 2.415 ;
      RECT 79.485 2.125 79.775 2.415 ;
      RECT 13.430 2.415 13.590 11.980 ;
      RECT 29.390 2.415 29.550 11.980 ;
      RECT 47.630 2.415 47.790 11.980 ;
      RECT 63.590 2.415 63.750 11.980 ;
      RECT 79.550 2.415 79.710 11.980 ;
      RECT 11.085 2.725 11.375 3.015 ;
      RECT 27.045 2.725 27.335 3.015 ;
      RECT 45.285 2.725 45.575 3.015 ;
      RECT 61.245 2.725 61.535 3.015 ;
      RECT 77.205 2.725 77.495 3.015 ;
      RECT 11.150 3.015 11.310 11.980 ;
      RECT 27.110 3.015 27.270 11.980 ;
      RECT 45.350 3.015 45.510 11.980 ;
      RECT 61.310 3.015 61.470 11.980 ;
      RECT 77.270 3.015 77.430 11.980 ;
      RECT 6.525 3.325 6.815 3.615 ;
      RECT 8.805 3.325 9.095 3.615 ;
      RECT 15.645 3.325 15.935 3.615 ;
      RECT 20.205 3.325 20.495 3.615 ;
      RECT 22.485 3.325 22.775 3.615 ;
      RECT 24.765 3.325 25.055 3.615 ;
      RECT 31.605 3.325 31.895 3.615 ;
      RECT 33.885 3.325 34.175 3.615 ;
      RECT 38.445 3.325 38.735 3.615 ;
      RECT 40.725 3.325 41.015 3.615 ;
      RECT 43.005 3.325 43.295 3.615 ;
      RECT 49.845 3.325 50.135 3.615 ;
      RECT 52.125 3.325 52.415 3.615 ;
      RECT 56.685 3.325 56.975 3.615 ;
      RECT 58.965 3.325 59.255 3.615 ;
      RECT 65.805 3.325 66.095 3.615 ;
      RECT 68.085 3.325 68.375 3.615 ;
      RECT 70.365 3.325 70.655 3.615 ;
      RECT 74.925 3.325 75.215 3.615 ;
      RECT 81.765 3.325 82.055 3.615 ;
      RECT 84.045 3.325 84.335 3.615 ;
      RECT 6.590 3.615 6.750 11.980 ;
      RECT 8.870 3.615 9.030 11.980 ;
      RECT 15.710 3.615 15.870 11.980 ;
      RECT 20.270 3.615 20.430 11.980 ;
      RECT 22.550 3.615 22.710 11.980 ;
      RECT 24.830 3.615 24.990 11.980 ;
      RECT 31.670 3.615 31.830 11.980 ;
      RECT 33.950 3.615 34.110 11.980 ;
      RECT 38.510 3.615 38.670 11.980 ;
      RECT 40.790 3.615 40.950 11.980 ;
      RECT 43.070 3.615 43.230 11.980 ;
      RECT 49.910 3.615 50.070 11.980 ;
      RECT 52.190 3.615 52.350 11.980 ;
      RECT 56.750 3.615 56.910 11.980 ;
      RECT 59.030 3.615 59.190 11.980 ;
      RECT 65.870 3.615 66.030 11.980 ;
      RECT 68.150 3.615 68.310 11.980 ;
      RECT 70.430 3.615 70.590 11.980 ;
      RECT 74.990 3.615 75.150 11.980 ;
      RECT 81.830 3.615 81.990 11.980 ;
      RECT 84.110 3.615 84.270 11.980 ;
      RECT 2.115 3.925 2.405 4.215 ;
      RECT 17.925 3.925 18.215 4.215 ;
      RECT 36.165 3.925 36.455 4.215 ;
      RECT 54.405 3.925 54.695 4.215 ;
      RECT 72.645 3.925 72.935 4.215 ;
      RECT 2.180 4.215 2.340 12.915 ;
      RECT 17.990 4.215 18.150 11.980 ;
      RECT 36.230 4.215 36.390 11.980 ;
      RECT 54.470 4.215 54.630 11.980 ;
      RECT 72.710 4.215 72.870 11.980 ;
      RECT 3.570 12.170 3.830 13.515 ;
      RECT 5.850 12.170 6.110 12.915 ;
      RECT 8.130 12.170 8.390 12.915 ;
      RECT 10.410 12.170 10.670 12.915 ;
      RECT 12.690 12.170 12.950 12.915 ;
      RECT 14.970 12.170 15.230 12.915 ;
      RECT 17.250 12.170 17.510 12.915 ;
      RECT 19.530 12.170 19.790 12.915 ;
      RECT 21.810 12.170 22.070 12.915 ;
      RECT 24.090 12.170 24.350 12.915 ;
      RECT 26.370 12.170 26.630 12.915 ;
      RECT 28.650 12.170 28.910 12.915 ;
      RECT 30.930 12.170 31.190 12.915 ;
      RECT 33.210 12.170 33.470 12.915 ;
      RECT 35.490 12.170 35.750 12.915 ;
      RECT 37.770 12.170 38.030 12.915 ;
      RECT 40.050 12.170 40.310 12.915 ;
      RECT 42.330 12.170 42.590 12.915 ;
      RECT 44.610 12.170 44.870 12.915 ;
      RECT 46.890 12.170 47.150 12.915 ;
      RECT 49.170 12.170 49.430 12.915 ;
      RECT 51.450 12.170 51.710 12.915 ;
      RECT 53.730 12.170 53.990 12.915 ;
      RECT 56.010 12.170 56.270 12.915 ;
      RECT 58.290 12.170 58.550 12.915 ;
      RECT 60.570 12.170 60.830 12.915 ;
      RECT 62.850 12.170 63.110 12.915 ;
      RECT 65.130 12.170 65.390 12.915 ;
      RECT 67.410 12.170 67.670 12.915 ;
      RECT 69.690 12.170 69.950 12.915 ;
      RECT 71.970 12.170 72.230 12.915 ;
      RECT 74.250 12.170 74.510 12.915 ;
      RECT 76.530 12.170 76.790 12.915 ;
      RECT 78.810 12.170 79.070 12.915 ;
      RECT 81.090 12.170 81.350 12.915 ;
      RECT 83.370 12.170 83.630 12.915 ;
      RECT 85.650 12.170 85.910 13.515 ;
      RECT 2.115 12.915 2.405 13.205 ;
      RECT 5.835 12.915 6.125 13.205 ;
      RECT 8.115 12.915 8.405 13.205 ;
      RECT 10.395 12.915 10.685 13.205 ;
      RECT 12.675 12.915 12.965 13.205 ;
      RECT 14.955 12.915 15.245 13.205 ;
      RECT 17.235 12.915 17.525 13.205 ;
      RECT 19.515 12.915 19.805 13.205 ;
      RECT 21.795 12.915 22.085 13.205 ;
      RECT 24.075 12.915 24.365 13.205 ;
      RECT 26.355 12.915 26.645 13.205 ;
      RECT 28.635 12.915 28.925 13.205 ;
      RECT 30.915 12.915 31.205 13.205 ;
      RECT 33.195 12.915 33.485 13.205 ;
      RECT 35.475 12.915 35.765 13.205 ;
      RECT 37.755 12.915 38.045 13.205 ;
      RECT 40.035 12.915 40.325 13.205 ;
      RECT 42.315 12.915 42.605 13.205 ;
      RECT 44.595 12.915 44.885 13.205 ;
      RECT 46.875 12.915 47.165 13.205 ;
      RECT 49.155 12.915 49.445 13.205 ;
      RECT 51.435 12.915 51.725 13.205 ;
      RECT 53.715 12.915 54.005 13.205 ;
      RECT 55.995 12.915 56.285 13.205 ;
      RECT 58.275 12.915 58.565 13.205 ;
      RECT 60.555 12.915 60.845 13.205 ;
      RECT 62.835 12.915 63.125 13.205 ;
      RECT 65.115 12.915 65.405 13.205 ;
      RECT 67.395 12.915 67.685 13.205 ;
      RECT 69.675 12.915 69.965 13.205 ;
      RECT 71.955 12.915 72.245 13.205 ;
      RECT 74.235 12.915 74.525 13.205 ;
      RECT 76.515 12.915 76.805 13.205 ;
      RECT 78.795 12.915 79.085 13.205 ;
      RECT 81.075 12.915 81.365 13.205 ;
      RECT 83.355 12.915 83.645 13.205 ;
      RECT 1.515 13.515 1.805 13.805 ;
      RECT 3.555 13.515 3.845 13.805 ;
      RECT 85.635 13.515 85.925 13.805 ;
      RECT 0.310 14.660 87.465 15.020 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 86.765 1.820 ;
      RECT 0.910 2.120 86.765 2.420 ;
      RECT 0.910 2.720 86.765 3.020 ;
      RECT 0.910 3.320 86.765 3.620 ;
      RECT 1.370 3.920 86.765 4.220 ;
      RECT 0.910 12.910 86.765 13.210 ;
      RECT 0.910 13.510 86.765 13.810 ;
  END
END mirror_p_l1p0_w7p13_r4x21x5x5
