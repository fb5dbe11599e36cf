# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pair_n_l2p0_w2p0_f2_d2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n_l2p0_w2p0_f2_d2 0 0 ;
  SIZE 25.275 BY 12.240 ;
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
      RECT 0.460 0.100 25.175 0.460 ;
      RECT 0.100 0.460 0.460 11.780 ;
      RECT 24.815 0.460 25.175 12.140 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 3.255 1.315 3.545 1.605 ;
      RECT 5.635 1.315 5.925 1.605 ;
      RECT 6.535 1.315 6.825 1.605 ;
      RECT 8.915 1.315 9.205 1.605 ;
      RECT 9.815 1.315 10.105 1.605 ;
      RECT 13.095 1.315 13.385 1.605 ;
      RECT 16.375 1.315 16.665 1.605 ;
      RECT 18.755 1.315 19.045 1.605 ;
      RECT 19.655 1.315 19.945 1.605 ;
      RECT 22.035 1.315 22.325 1.605 ;
      RECT 1.370 1.605 1.530 6.575 ;
      RECT 3.320 1.605 3.480 4.440 ;
      RECT 5.700 1.605 5.860 4.440 ;
      RECT 6.600 1.605 6.760 4.440 ;
      RECT 8.980 1.605 9.140 4.440 ;
      RECT 9.880 1.605 10.040 4.440 ;
      RECT 13.160 1.605 13.320 4.440 ;
      RECT 16.440 1.605 16.600 4.440 ;
      RECT 18.820 1.605 18.980 4.440 ;
      RECT 19.720 1.605 19.880 4.440 ;
      RECT 22.100 1.605 22.260 4.440 ;
      RECT 1.905 1.915 2.195 2.205 ;
      RECT 15.475 1.915 15.765 2.205 ;
      RECT 1.970 2.205 2.130 10.035 ;
      RECT 15.540 2.205 15.700 4.440 ;
      RECT 2.505 2.515 2.795 2.805 ;
      RECT 12.195 2.515 12.485 2.805 ;
      RECT 2.570 2.805 2.730 9.435 ;
      RECT 12.260 2.805 12.420 4.440 ;
      RECT 4.460 4.630 4.720 6.575 ;
      RECT 7.740 4.630 8.000 6.575 ;
      RECT 11.020 4.630 11.280 5.375 ;
      RECT 14.300 4.630 14.560 5.975 ;
      RECT 17.580 4.630 17.840 6.575 ;
      RECT 20.860 4.630 21.120 6.575 ;
      RECT 11.005 5.375 11.295 5.665 ;
      RECT 15.925 5.375 16.215 5.665 ;
      RECT 15.940 5.665 16.200 7.610 ;
      RECT 12.645 5.975 12.935 6.265 ;
      RECT 14.285 5.975 14.575 6.265 ;
      RECT 12.660 6.265 12.920 7.610 ;
      RECT 1.305 6.575 1.595 6.865 ;
      RECT 4.445 6.575 4.735 6.865 ;
      RECT 6.085 6.575 6.375 6.865 ;
      RECT 7.725 6.575 8.015 6.865 ;
      RECT 9.365 6.575 9.655 6.865 ;
      RECT 17.565 6.575 17.855 6.865 ;
      RECT 19.205 6.575 19.495 6.865 ;
      RECT 20.845 6.575 21.135 6.865 ;
      RECT 22.485 6.575 22.775 6.865 ;
      RECT 1.370 6.865 1.530 10.635 ;
      RECT 6.100 6.865 6.360 7.610 ;
      RECT 9.380 6.865 9.640 7.610 ;
      RECT 19.220 6.865 19.480 7.610 ;
      RECT 22.500 6.865 22.760 7.610 ;
      RECT 4.960 7.800 5.120 10.635 ;
      RECT 7.340 7.800 7.500 10.635 ;
      RECT 8.240 7.800 8.400 10.635 ;
      RECT 10.620 7.800 10.780 10.635 ;
      RECT 11.520 7.800 11.680 10.635 ;
      RECT 13.900 7.800 14.060 10.035 ;
      RECT 14.800 7.800 14.960 10.635 ;
      RECT 17.180 7.800 17.340 9.435 ;
      RECT 18.080 7.800 18.240 10.635 ;
      RECT 20.460 7.800 20.620 10.635 ;
      RECT 21.360 7.800 21.520 10.635 ;
      RECT 23.740 7.800 23.900 10.635 ;
      RECT 2.505 9.435 2.795 9.725 ;
      RECT 17.115 9.435 17.405 9.725 ;
      RECT 1.905 10.035 2.195 10.325 ;
      RECT 13.835 10.035 14.125 10.325 ;
      RECT 1.305 10.635 1.595 10.925 ;
      RECT 4.895 10.635 5.185 10.925 ;
      RECT 7.275 10.635 7.565 10.925 ;
      RECT 8.175 10.635 8.465 10.925 ;
      RECT 10.555 10.635 10.845 10.925 ;
      RECT 11.455 10.635 11.745 10.925 ;
      RECT 14.735 10.635 15.025 10.925 ;
      RECT 18.015 10.635 18.305 10.925 ;
      RECT 20.395 10.635 20.685 10.925 ;
      RECT 21.295 10.635 21.585 10.925 ;
      RECT 23.675 10.635 23.965 10.925 ;
      RECT 0.100 11.780 24.815 12.140 ;
    LAYER Metal2 ;
      RECT 1.160 1.310 24.115 1.610 ;
      RECT 0.700 1.910 24.115 2.210 ;
      RECT 0.700 2.510 24.115 2.810 ;
      RECT 0.700 5.370 24.115 5.670 ;
      RECT 0.700 5.970 24.115 6.270 ;
      RECT 0.700 6.570 24.115 6.870 ;
      RECT 1.160 9.430 24.115 9.730 ;
      RECT 1.160 10.030 24.115 10.330 ;
      RECT 1.160 10.630 24.115 10.930 ;
  END
END pair_n_l2p0_w2p0_f2_d2
