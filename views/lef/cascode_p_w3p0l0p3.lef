# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO cascode_p_w3p0l0p3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cascode_p_w3p0l0p3 0 0 ;
  SIZE 4.155 BY 8.800 ;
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
        RECT 0.310 6.980 0.910 7.280 ;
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
      RECT 0.670 0.310 3.845 0.670 ;
      RECT 0.310 0.670 0.670 8.130 ;
      RECT 3.485 0.670 3.845 8.130 ;
      RECT 1.665 1.525 1.955 1.815 ;
      RECT 1.730 1.815 1.890 6.050 ;
      RECT 2.345 2.125 2.635 2.415 ;
      RECT 2.410 2.415 2.570 6.050 ;
      RECT 2.020 6.240 2.280 6.985 ;
      RECT 2.005 6.985 2.295 7.275 ;
      RECT 0.310 8.130 3.845 8.490 ;
    LAYER Metal2 ;
      RECT 0.910 1.520 2.785 1.820 ;
      RECT 0.910 2.120 2.785 2.420 ;
      RECT 0.910 6.980 2.785 7.280 ;
  END
END cascode_p_w3p0l0p3
