# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_n_w1p5l0p7_w5p25l0p5_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_n_w1p5l0p7_w5p25l0p5_x1 0 0 ;
  SIZE 5.525 BY 15.190 ;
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
        RECT 0.100 13.580 0.700 13.880 ;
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
        RECT 0.100 5.870 0.700 6.170 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 5.270 0.700 5.570 ;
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
      RECT 0.460 0.100 5.425 0.460 ;
      RECT 0.100 0.460 0.460 14.730 ;
      RECT 5.065 0.460 5.425 14.730 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 3.135 1.315 3.425 1.605 ;
      RECT 1.370 1.605 1.530 12.985 ;
      RECT 3.200 1.605 3.360 4.340 ;
      RECT 2.055 1.915 2.345 2.205 ;
      RECT 2.120 2.205 2.280 4.340 ;
      RECT 2.610 4.530 2.870 5.275 ;
      RECT 2.595 5.275 2.885 5.565 ;
      RECT 3.485 5.875 3.775 6.165 ;
      RECT 3.500 6.165 3.760 6.910 ;
      RECT 3.110 7.100 3.270 12.985 ;
      RECT 3.990 7.100 4.150 13.585 ;
      RECT 1.305 12.985 1.595 13.275 ;
      RECT 3.045 12.985 3.335 13.275 ;
      RECT 3.925 13.585 4.215 13.875 ;
      RECT 0.100 14.730 5.425 15.090 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 4.365 1.610 ;
      RECT 0.700 1.910 4.365 2.210 ;
      RECT 0.700 5.270 4.365 5.570 ;
      RECT 0.700 5.870 4.365 6.170 ;
      RECT 1.160 12.980 4.365 13.280 ;
      RECT 0.700 13.580 4.365 13.880 ;
  END
END stack_n_w1p5l0p7_w5p25l0p5_x1
