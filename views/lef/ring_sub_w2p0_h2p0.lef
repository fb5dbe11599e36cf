# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO ring_sub_w2p0_h2p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_sub_w2p0_h2p0 0 0 ;
  SIZE 2.920 BY 2.920 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 0.460 0.460 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 2.820 0.460 ;
      RECT 0.100 0.460 0.460 2.460 ;
      RECT 2.460 0.460 2.820 2.820 ;
      RECT 0.100 2.460 2.460 2.820 ;
  END
END ring_sub_w2p0_h2p0
