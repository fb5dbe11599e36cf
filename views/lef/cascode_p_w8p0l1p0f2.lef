# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO cascode_p_w8p0l1p0f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_p_w8p0l1p0f2 0 0 ;
  SIZE 6.235 BY 9.800 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 0.670 0.670 ;
    END
  END B
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.120 0.910 2.420 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 7.980 0.910 8.280 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.520 0.910 1.820 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 5.925 0.670 ;
      RECT 0.310 0.670 0.670 9.130 ;
      RECT 5.565 0.670 5.925 9.130 ;
      RECT 1.665 1.525 1.955 1.815 ;
      RECT 4.425 1.525 4.715 1.815 ;
      RECT 1.730 1.815 1.890 7.050 ;
      RECT 4.490 1.815 4.650 7.050 ;
      RECT 3.045 2.125 3.335 2.415 ;
      RECT 3.110 2.415 3.270 7.050 ;
      RECT 2.370 7.240 2.630 7.985 ;
      RECT 3.750 7.240 4.010 7.985 ;
      RECT 2.355 7.985 2.645 8.275 ;
      RECT 3.735 7.985 4.025 8.275 ;
      RECT 0.310 9.130 5.925 9.490 ;
    LAYER Metal2 ;
      RECT 0.910 1.520 4.865 1.820 ;
      RECT 0.910 2.120 4.865 2.420 ;
      RECT 0.910 7.980 4.865 8.280 ;
  END
END cascode_p_w8p0l1p0f2
