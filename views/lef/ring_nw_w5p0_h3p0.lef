# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO ring_nw_w5p0_h3p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_nw_w5p0_h3p0 0 0 ;
  SIZE 6.340 BY 4.340 ;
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
      RECT 0.670 0.310 6.030 0.670 ;
      RECT 0.310 0.670 0.670 3.670 ;
      RECT 5.670 0.670 6.030 4.030 ;
      RECT 0.310 3.670 5.670 4.030 ;
  END
END ring_nw_w5p0_h3p0
