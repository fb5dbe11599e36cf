# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO cascode_n_w10p8l0p5f3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_n_w10p8l0p5f3 0 0 ;
  SIZE 5.695 BY 8.980 ;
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
        RECT 0.100 7.370 0.700 7.670 ;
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
      RECT 0.460 0.100 5.595 0.460 ;
      RECT 0.100 0.460 0.460 8.520 ;
      RECT 5.235 0.460 5.595 8.520 ;
      RECT 1.455 1.315 1.745 1.605 ;
      RECT 3.215 1.315 3.505 1.605 ;
      RECT 1.520 1.605 1.680 6.440 ;
      RECT 3.280 1.605 3.440 6.440 ;
      RECT 2.335 1.915 2.625 2.205 ;
      RECT 4.095 1.915 4.385 2.205 ;
      RECT 2.400 2.205 2.560 6.440 ;
      RECT 4.160 2.205 4.320 6.440 ;
      RECT 1.910 6.630 2.170 7.375 ;
      RECT 2.790 6.630 3.050 7.375 ;
      RECT 3.670 6.630 3.930 7.375 ;
      RECT 1.895 7.375 2.185 7.665 ;
      RECT 2.775 7.375 3.065 7.665 ;
      RECT 3.655 7.375 3.945 7.665 ;
      RECT 0.100 8.520 5.595 8.880 ;
    LAYER Metal2 ;
      RECT 0.700 1.310 4.535 1.610 ;
      RECT 0.700 1.910 4.535 2.210 ;
      RECT 0.700 7.370 4.535 7.670 ;
  END
END cascode_n_w10p8l0p5f3
