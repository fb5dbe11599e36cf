# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO ring_sub_w5p0_h3p0
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_sub_w5p0_h3p0 0 0 ;
  SIZE 5.920 BY 3.920 ;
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
      RECT 0.460 0.100 5.820 0.460 ;
      RECT 0.100 0.460 0.460 3.460 ;
      RECT 5.460 0.460 5.820 3.820 ;
      RECT 0.100 3.460 5.460 3.820 ;
  END
END ring_sub_w5p0_h3p0
