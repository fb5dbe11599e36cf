# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pair_n_l0p5_w8p0_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n_l0p5_w8p0_f2 0 0 ;
  SIZE 11.965 BY 18.240 ;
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
        RECT 0.100 8.370 0.700 8.670 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 8.970 0.700 9.270 ;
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
        RECT 0.100 9.570 0.700 9.870 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 11.865 0.460 ;
      RECT 0.100 0.460 0.460 17.780 ;
      RECT 11.505 0.460 11.865 17.780 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 3.255 1.315 3.545 1.605 ;
      RECT 4.135 1.315 4.425 1.605 ;
      RECT 5.035 1.315 5.325 1.605 ;
      RECT 6.815 1.315 7.105 1.605 ;
      RECT 8.595 1.315 8.885 1.605 ;
      RECT 9.475 1.315 9.765 1.605 ;
      RECT 1.370 1.605 1.530 9.575 ;
      RECT 3.320 1.605 3.480 7.440 ;
      RECT 4.200 1.605 4.360 7.440 ;
      RECT 5.100 1.605 5.260 7.440 ;
      RECT 6.880 1.605 7.040 7.440 ;
      RECT 8.660 1.605 8.820 7.440 ;
      RECT 9.540 1.605 9.700 7.440 ;
      RECT 1.905 1.915 2.195 2.205 ;
      RECT 7.695 1.915 7.985 2.205 ;
      RECT 1.970 2.205 2.130 16.035 ;
      RECT 7.760 2.205 7.920 7.440 ;
      RECT 2.505 2.515 2.795 2.805 ;
      RECT 5.915 2.515 6.205 2.805 ;
      RECT 2.570 2.805 2.730 15.435 ;
      RECT 5.980 2.805 6.140 7.440 ;
      RECT 3.710 7.630 3.970 9.575 ;
      RECT 5.490 7.630 5.750 8.375 ;
      RECT 7.270 7.630 7.530 8.975 ;
      RECT 9.050 7.630 9.310 9.575 ;
      RECT 5.475 8.375 5.765 8.665 ;
      RECT 8.145 8.375 8.435 8.665 ;
      RECT 8.160 8.665 8.420 10.610 ;
      RECT 6.365 8.975 6.655 9.265 ;
      RECT 7.255 8.975 7.545 9.265 ;
      RECT 6.380 9.265 6.640 10.610 ;
      RECT 1.305 9.575 1.595 9.865 ;
      RECT 3.695 9.575 3.985 9.865 ;
      RECT 4.585 9.575 4.875 9.865 ;
      RECT 9.035 9.575 9.325 9.865 ;
      RECT 9.925 9.575 10.215 9.865 ;
      RECT 1.370 9.865 1.530 16.635 ;
      RECT 4.600 9.865 4.860 10.610 ;
      RECT 9.940 9.865 10.200 10.610 ;
      RECT 4.210 10.800 4.370 16.635 ;
      RECT 5.090 10.800 5.250 16.635 ;
      RECT 5.990 10.800 6.150 16.635 ;
      RECT 6.870 10.800 7.030 16.035 ;
      RECT 7.770 10.800 7.930 16.635 ;
      RECT 8.650 10.800 8.810 15.435 ;
      RECT 9.550 10.800 9.710 16.635 ;
      RECT 10.430 10.800 10.590 16.635 ;
      RECT 2.505 15.435 2.795 15.725 ;
      RECT 8.585 15.435 8.875 15.725 ;
      RECT 1.905 16.035 2.195 16.325 ;
      RECT 6.805 16.035 7.095 16.325 ;
      RECT 1.305 16.635 1.595 16.925 ;
      RECT 4.145 16.635 4.435 16.925 ;
      RECT 5.025 16.635 5.315 16.925 ;
      RECT 5.925 16.635 6.215 16.925 ;
      RECT 7.705 16.635 7.995 16.925 ;
      RECT 9.485 16.635 9.775 16.925 ;
      RECT 10.365 16.635 10.655 16.925 ;
      RECT 0.100 17.780 11.865 18.140 ;
    LAYER Metal2 ;
      RECT 1.160 1.310 10.805 1.610 ;
      RECT 0.700 1.910 10.805 2.210 ;
      RECT 0.700 2.510 10.805 2.810 ;
      RECT 0.700 8.370 10.805 8.670 ;
      RECT 0.700 8.970 10.805 9.270 ;
      RECT 0.700 9.570 10.805 9.870 ;
      RECT 1.160 15.430 10.805 15.730 ;
      RECT 1.160 16.030 10.805 16.330 ;
      RECT 1.160 16.630 10.805 16.930 ;
  END
END pair_n_l0p5_w8p0_f2
