# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO cascode_n_w4p0l1p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_n_w4p0l1p0 0 0 ;
  SIZE 4.435 BY 9.380 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 0.460 0.460 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.910 0.700 2.210 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 7.770 0.700 8.070 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.310 0.700 1.610 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 4.335 0.460 ;
      RECT 0.100 0.460 0.460 8.920 ;
      RECT 3.975 0.460 4.335 8.920 ;
      RECT 1.455 1.315 1.745 1.605 ;
      RECT 1.520 1.605 1.680 6.840 ;
      RECT 2.835 1.915 3.125 2.205 ;
      RECT 2.900 2.205 3.060 6.840 ;
      RECT 2.160 7.030 2.420 7.775 ;
      RECT 2.145 7.775 2.435 8.065 ;
      RECT 0.100 8.920 4.335 9.280 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 3.275 1.610 ;
      RECT 0.700 1.910 3.275 2.210 ;
      RECT 0.700 7.770 3.275 8.070 ;
  END
END cascode_n_w4p0l1p0
