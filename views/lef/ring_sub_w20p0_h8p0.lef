# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO ring_sub_w20p0_h8p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_sub_w20p0_h8p0 0 0 ;
  SIZE 20.920 BY 8.920 ;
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
      RECT 0.460 0.100 20.820 0.460 ;
      RECT 0.100 0.460 0.460 8.460 ;
      RECT 20.460 0.460 20.820 8.820 ;
      RECT 0.100 8.460 20.460 8.820 ;
  END
END ring_sub_w20p0_h8p0
