# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_n_w8p43l0p18f3_w1p7l0p7_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_n_w8p43l0p18f3_w1p7l0p7_x1 0 0 ;
  SIZE 6.025 BY 12.950 ;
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
        RECT 0.100 11.340 0.700 11.640 ;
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
        RECT 0.100 7.180 0.700 7.480 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 6.580 0.700 6.880 ;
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
      RECT 0.100 0.460 0.460 12.490 ;
      RECT 5.565 0.460 5.925 12.490 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 2.615 1.315 2.905 1.605 ;
      RECT 3.735 1.315 4.025 1.605 ;
      RECT 1.370 1.605 1.530 10.745 ;
      RECT 2.680 1.605 2.840 5.650 ;
      RECT 3.800 1.605 3.960 5.650 ;
      RECT 2.055 1.915 2.345 2.205 ;
      RECT 3.175 1.915 3.465 2.205 ;
      RECT 2.120 2.205 2.280 5.650 ;
      RECT 3.240 2.205 3.400 5.650 ;
      RECT 2.350 5.840 2.610 6.585 ;
      RECT 2.910 5.840 3.170 6.585 ;
      RECT 3.470 5.840 3.730 6.585 ;
      RECT 2.335 6.585 2.625 6.875 ;
      RECT 2.895 6.585 3.185 6.875 ;
      RECT 3.455 6.585 3.745 6.875 ;
      RECT 3.885 7.185 4.175 7.475 ;
      RECT 3.900 7.475 4.160 8.220 ;
      RECT 3.410 8.410 3.570 10.745 ;
      RECT 4.490 8.410 4.650 11.345 ;
      RECT 1.305 10.745 1.595 11.035 ;
      RECT 3.345 10.745 3.635 11.035 ;
      RECT 4.425 11.345 4.715 11.635 ;
      RECT 0.100 12.490 5.925 12.850 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 4.865 1.610 ;
      RECT 0.700 1.910 4.865 2.210 ;
      RECT 0.700 6.580 4.865 6.880 ;
      RECT 0.700 7.180 4.865 7.480 ;
      RECT 1.160 10.740 4.865 11.040 ;
      RECT 0.700 11.340 4.865 11.640 ;
  END
END stack_n_w8p43l0p18f3_w1p7l0p7_x1
