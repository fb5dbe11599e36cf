# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_n_w8p0l2p0f2_w4p0l0p5f2_x3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_n_w8p0l2p0f2_w4p0l0p5f2_x3 0 0 ;
  SIZE 19.525 BY 18.040 ;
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
        RECT 0.100 15.230 0.700 15.530 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 15.830 0.700 16.130 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 16.430 0.700 16.730 ;
    END
  END D3
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 2.510 0.700 2.810 ;
    END
  END M1
  PIN M2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.910 0.700 2.210 ;
    END
  END M2
  PIN M3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.310 0.700 1.610 ;
    END
  END M3
  PIN GU
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 9.570 0.700 9.870 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 8.970 0.700 9.270 ;
    END
  END GL
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 3.110 0.700 3.410 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 19.425 0.460 ;
      RECT 0.100 0.460 0.460 17.580 ;
      RECT 19.065 0.460 19.425 17.940 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 15.155 1.315 15.445 1.605 ;
      RECT 1.370 1.605 1.530 14.635 ;
      RECT 15.220 1.605 15.380 8.040 ;
      RECT 1.905 1.915 2.195 2.205 ;
      RECT 10.395 1.915 10.685 2.205 ;
      RECT 1.970 2.205 2.130 14.035 ;
      RECT 10.460 2.205 10.620 8.040 ;
      RECT 2.505 2.515 2.795 2.805 ;
      RECT 5.635 2.515 5.925 2.805 ;
      RECT 2.570 2.805 2.730 13.435 ;
      RECT 5.700 2.805 5.860 8.040 ;
      RECT 3.255 3.115 3.545 3.405 ;
      RECT 8.015 3.115 8.305 3.405 ;
      RECT 12.775 3.115 13.065 3.405 ;
      RECT 17.535 3.115 17.825 3.405 ;
      RECT 3.320 3.405 3.480 8.040 ;
      RECT 8.080 3.405 8.240 8.040 ;
      RECT 12.840 3.405 13.000 8.040 ;
      RECT 17.600 3.405 17.760 8.040 ;
      RECT 4.460 8.230 4.720 8.975 ;
      RECT 6.840 8.230 7.100 8.975 ;
      RECT 9.220 8.230 9.480 8.975 ;
      RECT 11.600 8.230 11.860 8.975 ;
      RECT 13.980 8.230 14.240 8.975 ;
      RECT 16.360 8.230 16.620 8.975 ;
      RECT 4.445 8.975 4.735 9.265 ;
      RECT 6.825 8.975 7.115 9.265 ;
      RECT 9.205 8.975 9.495 9.265 ;
      RECT 11.585 8.975 11.875 9.265 ;
      RECT 13.965 8.975 14.255 9.265 ;
      RECT 16.345 8.975 16.635 9.265 ;
      RECT 11.285 9.575 11.575 9.865 ;
      RECT 12.165 9.575 12.455 9.865 ;
      RECT 13.945 9.575 14.235 9.865 ;
      RECT 14.825 9.575 15.115 9.865 ;
      RECT 16.605 9.575 16.895 9.865 ;
      RECT 17.485 9.575 17.775 9.865 ;
      RECT 11.300 9.865 11.560 10.610 ;
      RECT 12.180 9.865 12.440 10.610 ;
      RECT 13.960 9.865 14.220 10.610 ;
      RECT 14.840 9.865 15.100 10.610 ;
      RECT 16.620 9.865 16.880 10.610 ;
      RECT 17.500 9.865 17.760 10.610 ;
      RECT 10.910 10.800 11.070 13.435 ;
      RECT 11.790 10.800 11.950 15.235 ;
      RECT 12.670 10.800 12.830 13.435 ;
      RECT 13.570 10.800 13.730 14.035 ;
      RECT 14.450 10.800 14.610 15.835 ;
      RECT 15.330 10.800 15.490 14.035 ;
      RECT 16.230 10.800 16.390 14.635 ;
      RECT 17.110 10.800 17.270 16.435 ;
      RECT 17.990 10.800 18.150 14.635 ;
      RECT 2.505 13.435 2.795 13.725 ;
      RECT 10.845 13.435 11.135 13.725 ;
      RECT 12.605 13.435 12.895 13.725 ;
      RECT 1.905 14.035 2.195 14.325 ;
      RECT 13.505 14.035 13.795 14.325 ;
      RECT 15.265 14.035 15.555 14.325 ;
      RECT 1.305 14.635 1.595 14.925 ;
      RECT 16.165 14.635 16.455 14.925 ;
      RECT 17.925 14.635 18.215 14.925 ;
      RECT 11.725 15.235 12.015 15.525 ;
      RECT 14.385 15.835 14.675 16.125 ;
      RECT 17.045 16.435 17.335 16.725 ;
      RECT 0.100 17.580 19.065 17.940 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 18.365 1.610 ;
      RECT 0.700 1.910 18.365 2.210 ;
      RECT 0.700 2.510 18.365 2.810 ;
      RECT 0.700 3.110 18.365 3.410 ;
      RECT 0.700 8.970 18.365 9.270 ;
      RECT 0.700 9.570 18.365 9.870 ;
      RECT 1.160 13.430 18.365 13.730 ;
      RECT 1.160 14.030 18.365 14.330 ;
      RECT 1.160 14.630 18.365 14.930 ;
      RECT 0.700 15.230 18.365 15.530 ;
      RECT 0.700 15.830 18.365 16.130 ;
      RECT 0.700 16.430 18.365 16.730 ;
  END
END stack_n_w8p0l2p0f2_w4p0l0p5f2_x3
