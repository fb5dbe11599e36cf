# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO ring_nw_w20p0_h8p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_nw_w20p0_h8p0 0 0 ;
  SIZE 21.340 BY 9.340 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 0.670 0.670 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 21.030 0.670 ;
      RECT 0.310 0.670 0.670 8.670 ;
      RECT 20.670 0.670 21.030 9.030 ;
      RECT 0.310 8.670 20.670 9.030 ;
  END
END ring_nw_w20p0_h8p0
