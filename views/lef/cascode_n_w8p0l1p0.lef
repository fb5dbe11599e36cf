# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO cascode_n_w8p0l1p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_n_w8p0l1p0 0 0 ;
  SIZE 4.435 BY 13.380 ;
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
        RECT 0.100 11.770 0.700 12.070 ;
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
      RECT 0.100 0.460 0.460 12.920 ;
      RECT 3.975 0.460 4.335 12.920 ;
      RECT 1.455 1.315 1.745 1.605 ;
      RECT 1.520 1.605 1.680 10.840 ;
      RECT 2.835 1.915 3.125 2.205 ;
      RECT 2.900 2.205 3.060 10.840 ;
      RECT 2.160 11.030 2.420 11.775 ;
      RECT 2.145 11.775 2.435 12.065 ;
      RECT 0.100 12.920 4.335 13.280 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 3.275 1.610 ;
      RECT 0.700 1.910 3.275 2.210 ;
      RECT 0.700 11.770 3.275 12.070 ;
  END
END cascode_n_w8p0l1p0
