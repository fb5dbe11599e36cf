# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO ring_nw_w2p0_h2p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_nw_w2p0_h2p0 0 0 ;
  SIZE 3.340 BY 3.340 ;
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
      RECT 0.670 0.310 3.030 0.670 ;
      RECT 0.310 0.670 0.670 2.670 ;
      RECT 2.670 0.670 3.030 3.030 ;
      RECT 0.310 2.670 2.670 3.030 ;
  END
END ring_nw_w2p0_h2p0
