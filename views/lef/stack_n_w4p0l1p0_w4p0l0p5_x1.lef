# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_n_w4p0l1p0_w4p0l0p5_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_n_w4p0l1p0_w4p0l0p5_x1 0 0 ;
  SIZE 5.675 BY 16.440 ;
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
        RECT 0.100 14.830 0.700 15.130 ;
    END
  END D1
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.310 0.700 1.610 ;
    END
  END M1
  PIN GU
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 8.370 0.700 8.670 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 7.770 0.700 8.070 ;
    END
  END GL
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.910 0.700 2.210 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 5.575 0.460 ;
      RECT 0.100 0.460 0.460 15.980 ;
      RECT 5.215 0.460 5.575 15.980 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 3.435 1.315 3.725 1.605 ;
      RECT 1.370 1.605 1.530 14.235 ;
      RECT 3.500 1.605 3.660 6.840 ;
      RECT 2.055 1.915 2.345 2.205 ;
      RECT 2.120 2.205 2.280 6.840 ;
      RECT 2.760 7.030 3.020 7.775 ;
      RECT 2.745 7.775 3.035 8.065 ;
      RECT 3.635 8.375 3.925 8.665 ;
      RECT 3.650 8.665 3.910 9.410 ;
      RECT 3.260 9.600 3.420 14.235 ;
      RECT 4.140 9.600 4.300 14.835 ;
      RECT 1.305 14.235 1.595 14.525 ;
      RECT 3.195 14.235 3.485 14.525 ;
      RECT 4.075 14.835 4.365 15.125 ;
      RECT 0.100 15.980 5.575 16.340 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 4.515 1.610 ;
      RECT 0.700 1.910 4.515 2.210 ;
      RECT 0.700 7.770 4.515 8.070 ;
      RECT 0.700 8.370 4.515 8.670 ;
      RECT 1.160 14.230 4.515 14.530 ;
      RECT 0.700 14.830 4.515 15.130 ;
  END
END stack_n_w4p0l1p0_w4p0l0p5_x1
