# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_n_w80p0l2p0f10_w27p0l0p5f4_x2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_n_w80p0l2p0f10_w27p0l0p5f4_x2 0 0 ;
  SIZE 51.855 BY 24.990 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 0.460 0.460 ;
    END
  END B
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 22.780 0.700 23.080 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 23.380 0.700 23.680 ;
    END
  END D2
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.910 0.700 2.210 ;
    END
  END M1
  PIN M2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.310 0.700 1.610 ;
    END
  END M2
  PIN GU
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 12.970 0.700 13.270 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 12.370 0.700 12.670 ;
    END
  END GL
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 2.510 0.700 2.810 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 51.755 0.460 ;
      RECT 0.100 0.460 0.460 24.530 ;
      RECT 51.395 0.460 51.755 24.890 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 9.795 1.315 10.085 1.605 ;
      RECT 14.555 1.315 14.845 1.605 ;
      RECT 28.835 1.315 29.125 1.605 ;
      RECT 33.595 1.315 33.885 1.605 ;
      RECT 47.875 1.315 48.165 1.605 ;
      RECT 1.370 1.605 1.530 22.185 ;
      RECT 9.860 1.605 10.020 11.440 ;
      RECT 14.620 1.605 14.780 11.440 ;
      RECT 28.900 1.605 29.060 11.440 ;
      RECT 33.660 1.605 33.820 11.440 ;
      RECT 47.940 1.605 48.100 11.440 ;
      RECT 1.905 1.915 2.195 2.205 ;
      RECT 5.035 1.915 5.325 2.205 ;
      RECT 19.315 1.915 19.605 2.205 ;
      RECT 24.075 1.915 24.365 2.205 ;
      RECT 38.355 1.915 38.645 2.205 ;
      RECT 43.115 1.915 43.405 2.205 ;
      RECT 1.970 2.205 2.130 21.585 ;
      RECT 5.100 2.205 5.260 11.440 ;
      RECT 19.380 2.205 19.540 11.440 ;
      RECT 24.140 2.205 24.300 11.440 ;
      RECT 38.420 2.205 38.580 11.440 ;
      RECT 43.180 2.205 43.340 11.440 ;
      RECT 2.655 2.515 2.945 2.805 ;
      RECT 7.415 2.515 7.705 2.805 ;
      RECT 12.175 2.515 12.465 2.805 ;
      RECT 16.935 2.515 17.225 2.805 ;
      RECT 21.695 2.515 21.985 2.805 ;
      RECT 26.455 2.515 26.745 2.805 ;
      RECT 31.215 2.515 31.505 2.805 ;
      RECT 35.975 2.515 36.265 2.805 ;
      RECT 40.735 2.515 41.025 2.805 ;
      RECT 45.495 2.515 45.785 2.805 ;
      RECT 50.255 2.515 50.545 2.805 ;
      RECT 2.720 2.805 2.880 11.440 ;
      RECT 7.480 2.805 7.640 11.440 ;
      RECT 12.240 2.805 12.400 11.440 ;
      RECT 17.000 2.805 17.160 11.440 ;
      RECT 21.760 2.805 21.920 11.440 ;
      RECT 26.520 2.805 26.680 11.440 ;
      RECT 31.280 2.805 31.440 11.440 ;
      RECT 36.040 2.805 36.200 11.440 ;
      RECT 40.800 2.805 40.960 11.440 ;
      RECT 45.560 2.805 45.720 11.440 ;
      RECT 50.320 2.805 50.480 11.440 ;
      RECT 3.860 11.630 4.120 12.375 ;
      RECT 6.240 11.630 6.500 12.375 ;
      RECT 8.620 11.630 8.880 12.375 ;
      RECT 11.000 11.630 11.260 12.375 ;
      RECT 13.380 11.630 13.640 12.375 ;
      RECT 15.760 11.630 16.020 12.375 ;
      RECT 18.140 11.630 18.400 12.375 ;
      RECT 20.520 11.630 20.780 12.375 ;
      RECT 22.900 11.630 23.160 12.375 ;
      RECT 25.280 11.630 25.540 12.375 ;
      RECT 27.660 11.630 27.920 12.375 ;
      RECT 30.040 11.630 30.300 12.375 ;
      RECT 32.420 11.630 32.680 12.375 ;
      RECT 34.800 11.630 35.060 12.375 ;
      RECT 37.180 11.630 37.440 12.375 ;
      RECT 39.560 11.630 39.820 12.375 ;
      RECT 41.940 11.630 42.200 12.375 ;
      RECT 44.320 11.630 44.580 12.375 ;
      RECT 46.700 11.630 46.960 12.375 ;
      RECT 49.080 11.630 49.340 12.375 ;
      RECT 3.845 12.375 4.135 12.665 ;
      RECT 6.225 12.375 6.515 12.665 ;
      RECT 8.605 12.375 8.895 12.665 ;
      RECT 10.985 12.375 11.275 12.665 ;
      RECT 13.365 12.375 13.655 12.665 ;
      RECT 15.745 12.375 16.035 12.665 ;
      RECT 18.125 12.375 18.415 12.665 ;
      RECT 20.505 12.375 20.795 12.665 ;
      RECT 22.885 12.375 23.175 12.665 ;
      RECT 25.265 12.375 25.555 12.665 ;
      RECT 27.645 12.375 27.935 12.665 ;
      RECT 30.025 12.375 30.315 12.665 ;
      RECT 32.405 12.375 32.695 12.665 ;
      RECT 34.785 12.375 35.075 12.665 ;
      RECT 37.165 12.375 37.455 12.665 ;
      RECT 39.545 12.375 39.835 12.665 ;
      RECT 41.925 12.375 42.215 12.665 ;
      RECT 44.305 12.375 44.595 12.665 ;
      RECT 46.685 12.375 46.975 12.665 ;
      RECT 49.065 12.375 49.355 12.665 ;
      RECT 27.345 12.975 27.635 13.265 ;
      RECT 28.225 12.975 28.515 13.265 ;
      RECT 29.105 12.975 29.395 13.265 ;
      RECT 29.985 12.975 30.275 13.265 ;
      RECT 31.765 12.975 32.055 13.265 ;
      RECT 32.645 12.975 32.935 13.265 ;
      RECT 33.525 12.975 33.815 13.265 ;
      RECT 34.405 12.975 34.695 13.265 ;
      RECT 27.360 13.265 27.620 14.010 ;
      RECT 28.240 13.265 28.500 14.010 ;
      RECT 29.120 13.265 29.380 14.010 ;
      RECT 30.000 13.265 30.260 14.010 ;
      RECT 31.780 13.265 32.040 14.010 ;
      RECT 32.660 13.265 32.920 14.010 ;
      RECT 33.540 13.265 33.800 14.010 ;
      RECT 34.420 13.265 34.680 14.010 ;
      RECT 26.970 14.200 27.130 21.585 ;
      RECT 27.850 14.200 28.010 22.785 ;
      RECT 28.730 14.200 28.890 21.585 ;
      RECT 29.610 14.200 29.770 22.785 ;
      RECT 30.490 14.200 30.650 21.585 ;
      RECT 31.390 14.200 31.550 22.185 ;
      RECT 32.270 14.200 32.430 23.385 ;
      RECT 33.150 14.200 33.310 22.185 ;
      RECT 34.030 14.200 34.190 23.385 ;
      RECT 34.910 14.200 35.070 22.185 ;
      RECT 1.905 21.585 2.195 21.875 ;
      RECT 26.905 21.585 27.195 21.875 ;
      RECT 28.665 21.585 28.955 21.875 ;
      RECT 30.425 21.585 30.715 21.875 ;
      RECT 1.305 22.185 1.595 22.475 ;
      RECT 31.325 22.185 31.615 22.475 ;
      RECT 33.085 22.185 33.375 22.475 ;
      RECT 34.845 22.185 35.135 22.475 ;
      RECT 27.785 22.785 28.075 23.075 ;
      RECT 29.545 22.785 29.835 23.075 ;
      RECT 32.205 23.385 32.495 23.675 ;
      RECT 33.965 23.385 34.255 23.675 ;
      RECT 0.100 24.530 51.395 24.890 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 50.695 1.610 ;
      RECT 0.700 1.910 50.695 2.210 ;
      RECT 0.700 2.510 50.695 2.810 ;
      RECT 0.700 12.370 50.695 12.670 ;
      RECT 0.700 12.970 50.695 13.270 ;
      RECT 1.160 21.580 50.695 21.880 ;
      RECT 1.160 22.180 50.695 22.480 ;
      RECT 0.700 22.780 50.695 23.080 ;
      RECT 0.700 23.380 50.695 23.680 ;
  END
END stack_n_w80p0l2p0f10_w27p0l0p5f4_x2
