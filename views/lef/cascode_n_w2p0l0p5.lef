# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO cascode_n_w2p0l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_n_w2p0l0p5 0 0 ;
  SIZE 3.935 BY 7.380 ;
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
        RECT 0.100 5.770 0.700 6.070 ;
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
      RECT 0.460 0.100 3.835 0.460 ;
      RECT 0.100 0.460 0.460 6.920 ;
      RECT 3.475 0.460 3.835 6.920 ;
      RECT 1.455 1.315 1.745 1.605 ;
      RECT 1.520 1.605 1.680 4.840 ;
      RECT 2.335 1.915 2.625 2.205 ;
      RECT 2.400 2.205 2.560 4.840 ;
      RECT 1.910 5.030 2.170 5.775 ;
      RECT 1.895 5.775 2.185 6.065 ;
      RECT 0.100 6.920 3.835 7.280 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 2.775 1.610 ;
      RECT 0.700 1.910 2.775 2.210 ;
      RECT 0.700 5.770 2.775 6.070 ;
  END
END cascode_n_w2p0l0p5
