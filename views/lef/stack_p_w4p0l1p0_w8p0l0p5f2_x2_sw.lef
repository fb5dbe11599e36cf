# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_p_w4p0l1p0_w8p0l0p5f2_x2_sw
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_p_w4p0l1p0_w8p0l0p5f2_x2_sw 0 0 ;
  SIZE 9.225 BY 33.960 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.400 0.310 2.760 0.670 ;
    END
  END B
  PIN BU1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.400 12.690 2.760 13.050 ;
    END
  END BU1
  PIN BU2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.400 24.470 2.760 24.830 ;
    END
  END BU2
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 13.900 0.600 14.200 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 25.680 0.600 25.980 ;
    END
  END D2
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.120 0.600 2.420 ;
    END
  END M1
  PIN M2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.520 0.600 1.820 ;
    END
  END M2
  PIN GU
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 20.360 0.600 20.660 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 8.580 0.600 8.880 ;
    END
  END GL
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.720 0.600 3.020 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 2.760 0.310 8.915 0.670 ;
      RECT 2.400 0.670 2.760 9.730 ;
      RECT 8.555 0.670 8.915 9.730 ;
      RECT 1.055 1.525 1.345 1.815 ;
      RECT 7.415 1.525 7.705 1.815 ;
      RECT 1.120 1.815 1.280 26.285 ;
      RECT 7.480 1.815 7.640 7.650 ;
      RECT 1.655 2.125 1.945 2.415 ;
      RECT 5.135 2.125 5.425 2.415 ;
      RECT 1.720 2.415 1.880 14.505 ;
      RECT 5.200 2.415 5.360 7.650 ;
      RECT 3.755 2.725 4.045 3.015 ;
      RECT 6.035 2.725 6.325 3.015 ;
      RECT 3.820 3.015 3.980 7.650 ;
      RECT 6.100 3.015 6.260 7.650 ;
      RECT 4.460 7.840 4.720 8.585 ;
      RECT 6.740 7.840 7.000 8.585 ;
      RECT 4.445 8.585 4.735 8.875 ;
      RECT 6.725 8.585 7.015 8.875 ;
      RECT 2.400 9.730 8.915 10.090 ;
      RECT 2.760 12.690 7.015 13.050 ;
      RECT 2.400 13.050 2.760 21.510 ;
      RECT 6.655 13.050 7.015 21.510 ;
      RECT 4.635 13.905 4.925 14.195 ;
      RECT 4.700 14.195 4.860 19.430 ;
      RECT 1.655 14.505 1.945 14.795 ;
      RECT 3.755 14.505 4.045 14.795 ;
      RECT 5.515 14.505 5.805 14.795 ;
      RECT 3.820 14.795 3.980 19.430 ;
      RECT 5.580 14.795 5.740 19.430 ;
      RECT 4.210 19.620 4.470 20.365 ;
      RECT 5.090 19.620 5.350 20.365 ;
      RECT 0.455 20.365 0.745 20.655 ;
      RECT 4.195 20.365 4.485 20.655 ;
      RECT 5.075 20.365 5.365 20.655 ;
      RECT 0.520 20.655 0.680 32.145 ;
      RECT 2.400 21.510 7.015 21.870 ;
      RECT 2.760 24.470 7.015 24.830 ;
      RECT 2.400 24.830 2.760 33.290 ;
      RECT 6.655 24.830 7.015 33.290 ;
      RECT 4.635 25.685 4.925 25.975 ;
      RECT 4.700 25.975 4.860 31.210 ;
      RECT 1.055 26.285 1.345 26.575 ;
      RECT 3.755 26.285 4.045 26.575 ;
      RECT 5.515 26.285 5.805 26.575 ;
      RECT 3.820 26.575 3.980 31.210 ;
      RECT 5.580 26.575 5.740 31.210 ;
      RECT 4.210 31.400 4.470 32.145 ;
      RECT 5.090 31.400 5.350 32.145 ;
      RECT 0.455 32.145 0.745 32.435 ;
      RECT 4.195 32.145 4.485 32.435 ;
      RECT 5.075 32.145 5.365 32.435 ;
      RECT 2.400 33.290 7.015 33.650 ;
    LAYER Metal2 ;
      RECT 0.600 1.520 7.855 1.820 ;
      RECT 0.600 2.120 7.855 2.420 ;
      RECT 0.600 2.720 7.855 3.020 ;
      RECT 0.600 8.580 7.855 8.880 ;
      RECT 0.600 13.900 5.955 14.200 ;
      RECT 1.800 14.500 5.955 14.800 ;
      RECT 1.655 14.505 1.800 14.795 ;
      RECT 0.600 20.360 5.955 20.660 ;
      RECT 0.600 25.680 5.955 25.980 ;
      RECT 1.200 26.280 5.955 26.580 ;
      RECT 1.055 26.285 1.200 26.575 ;
      RECT 0.600 32.140 5.955 32.440 ;
      RECT 0.455 32.145 0.600 32.435 ;
  END
END stack_p_w4p0l1p0_w8p0l0p5f2_x2_sw
