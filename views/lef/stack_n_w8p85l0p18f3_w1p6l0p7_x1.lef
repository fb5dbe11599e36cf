# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_n_w8p85l0p18f3_w1p6l0p7_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_n_w8p85l0p18f3_w1p6l0p7_x1 0 0 ;
  SIZE 6.025 BY 12.990 ;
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
        RECT 0.100 11.380 0.700 11.680 ;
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
        RECT 0.100 7.320 0.700 7.620 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 6.720 0.700 7.020 ;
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
      RECT 0.460 0.100 5.925 0.460 ;
      RECT 0.100 0.460 0.460 12.530 ;
      RECT 5.565 0.460 5.925 12.530 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 2.615 1.315 2.905 1.605 ;
      RECT 3.735 1.315 4.025 1.605 ;
      RECT 1.370 1.605 1.530 10.785 ;
      RECT 2.680 1.605 2.840 5.790 ;
      RECT 3.800 1.605 3.960 5.790 ;
      RECT 2.055 1.915 2.345 2.205 ;
      RECT 3.175 1.915 3.465 2.205 ;
      RECT 2.120 2.205 2.280 5.790 ;
      RECT 3.240 2.205 3.400 5.790 ;
      RECT 2.350 5.980 2.610 6.725 ;
      RECT 2.910 5.980 3.170 6.725 ;
      RECT 3.470 5.980 3.730 6.725 ;
      RECT 2.335 6.725 2.625 7.015 ;
      RECT 2.895 6.725 3.185 7.015 ;
      RECT 3.455 6.725 3.745 7.015 ;
      RECT 3.885 7.325 4.175 7.615 ;
      RECT 3.900 7.615 4.160 8.360 ;
      RECT 3.410 8.550 3.570 10.785 ;
      RECT 4.490 8.550 4.650 11.385 ;
      RECT 1.305 10.785 1.595 11.075 ;
      RECT 3.345 10.785 3.635 11.075 ;
      RECT 4.425 11.385 4.715 11.675 ;
      RECT 0.100 12.530 5.925 12.890 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 4.865 1.610 ;
      RECT 0.700 1.910 4.865 2.210 ;
      RECT 0.700 6.720 4.865 7.020 ;
      RECT 0.700 7.320 4.865 7.620 ;
      RECT 1.160 10.780 4.865 11.080 ;
      RECT 0.700 11.380 4.865 11.680 ;
  END
END stack_n_w8p85l0p18f3_w1p6l0p7_x1
