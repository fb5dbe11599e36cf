# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pair_n_l1p0_w4p0_f4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n_l1p0_w4p0_f4 0 0 ;
  SIZE 18.775 BY 12.240 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 0.460 0.460 ;
    END
  END B
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 5.370 0.700 5.670 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 5.970 0.700 6.270 ;
    END
  END G2
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 2.510 0.700 2.810 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.910 0.700 2.210 ;
    END
  END D2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 6.570 0.700 6.870 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 18.675 0.460 ;
      RECT 0.100 0.460 0.460 11.780 ;
      RECT 18.315 0.460 18.675 12.140 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 3.255 1.315 3.545 1.605 ;
      RECT 4.635 1.315 4.925 1.605 ;
      RECT 5.535 1.315 5.825 1.605 ;
      RECT 7.815 1.315 8.105 1.605 ;
      RECT 10.095 1.315 10.385 1.605 ;
      RECT 12.375 1.315 12.665 1.605 ;
      RECT 14.655 1.315 14.945 1.605 ;
      RECT 16.035 1.315 16.325 1.605 ;
      RECT 1.370 1.605 1.530 6.575 ;
      RECT 3.320 1.605 3.480 4.440 ;
      RECT 4.700 1.605 4.860 4.440 ;
      RECT 5.600 1.605 5.760 4.440 ;
      RECT 7.880 1.605 8.040 4.440 ;
      RECT 10.160 1.605 10.320 4.440 ;
      RECT 12.440 1.605 12.600 4.440 ;
      RECT 14.720 1.605 14.880 4.440 ;
      RECT 16.100 1.605 16.260 4.440 ;
      RECT 1.905 1.915 2.195 2.205 ;
      RECT 9.195 1.915 9.485 2.205 ;
      RECT 11.475 1.915 11.765 2.205 ;
      RECT 1.970 2.205 2.130 10.035 ;
      RECT 9.260 2.205 9.420 4.440 ;
      RECT 11.540 2.205 11.700 4.440 ;
      RECT 2.505 2.515 2.795 2.805 ;
      RECT 6.915 2.515 7.205 2.805 ;
      RECT 13.755 2.515 14.045 2.805 ;
      RECT 2.570 2.805 2.730 9.435 ;
      RECT 6.980 2.805 7.140 4.440 ;
      RECT 13.820 2.805 13.980 4.440 ;
      RECT 3.960 4.630 4.220 6.575 ;
      RECT 6.240 4.630 6.500 5.375 ;
      RECT 8.520 4.630 8.780 5.975 ;
      RECT 10.800 4.630 11.060 5.975 ;
      RECT 13.080 4.630 13.340 5.375 ;
      RECT 15.360 4.630 15.620 6.575 ;
      RECT 6.225 5.375 6.515 5.665 ;
      RECT 9.645 5.375 9.935 5.665 ;
      RECT 11.925 5.375 12.215 5.665 ;
      RECT 13.065 5.375 13.355 5.665 ;
      RECT 9.660 5.665 9.920 7.610 ;
      RECT 11.940 5.665 12.200 7.610 ;
      RECT 7.365 5.975 7.655 6.265 ;
      RECT 8.505 5.975 8.795 6.265 ;
      RECT 10.785 5.975 11.075 6.265 ;
      RECT 14.205 5.975 14.495 6.265 ;
      RECT 7.380 6.265 7.640 7.610 ;
      RECT 14.220 6.265 14.480 7.610 ;
      RECT 1.305 6.575 1.595 6.865 ;
      RECT 3.945 6.575 4.235 6.865 ;
      RECT 5.085 6.575 5.375 6.865 ;
      RECT 15.345 6.575 15.635 6.865 ;
      RECT 16.485 6.575 16.775 6.865 ;
      RECT 1.370 6.865 1.530 10.635 ;
      RECT 5.100 6.865 5.360 7.610 ;
      RECT 16.500 6.865 16.760 7.610 ;
      RECT 4.460 7.800 4.620 10.635 ;
      RECT 5.840 7.800 6.000 10.635 ;
      RECT 6.740 7.800 6.900 10.635 ;
      RECT 8.120 7.800 8.280 10.035 ;
      RECT 9.020 7.800 9.180 10.635 ;
      RECT 10.400 7.800 10.560 9.435 ;
      RECT 11.300 7.800 11.460 10.635 ;
      RECT 12.680 7.800 12.840 9.435 ;
      RECT 13.580 7.800 13.740 10.635 ;
      RECT 14.960 7.800 15.120 10.035 ;
      RECT 15.860 7.800 16.020 10.635 ;
      RECT 17.240 7.800 17.400 10.635 ;
      RECT 2.505 9.435 2.795 9.725 ;
      RECT 10.335 9.435 10.625 9.725 ;
      RECT 12.615 9.435 12.905 9.725 ;
      RECT 1.905 10.035 2.195 10.325 ;
      RECT 8.055 10.035 8.345 10.325 ;
      RECT 14.895 10.035 15.185 10.325 ;
      RECT 1.305 10.635 1.595 10.925 ;
      RECT 4.395 10.635 4.685 10.925 ;
      RECT 5.775 10.635 6.065 10.925 ;
      RECT 6.675 10.635 6.965 10.925 ;
      RECT 8.955 10.635 9.245 10.925 ;
      RECT 11.235 10.635 11.525 10.925 ;
      RECT 13.515 10.635 13.805 10.925 ;
      RECT 15.795 10.635 16.085 10.925 ;
      RECT 17.175 10.635 17.465 10.925 ;
      RECT 0.100 11.780 18.315 12.140 ;
    LAYER Metal2 ;
      RECT 1.160 1.310 17.615 1.610 ;
      RECT 0.700 1.910 17.615 2.210 ;
      RECT 0.700 2.510 17.615 2.810 ;
      RECT 0.700 5.370 17.615 5.670 ;
      RECT 0.700 5.970 17.615 6.270 ;
      RECT 0.700 6.570 17.615 6.870 ;
      RECT 1.160 9.430 17.615 9.730 ;
      RECT 1.160 10.030 17.615 10.330 ;
      RECT 1.160 10.630 17.615 10.930 ;
  END
END pair_n_l1p0_w4p0_f4
