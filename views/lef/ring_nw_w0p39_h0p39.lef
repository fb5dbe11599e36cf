# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO ring_nw_w0p39_h0p39
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_nw_w0p39_h0p39 0 0 ;
  SIZE 1.730 BY 1.730 ;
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
      RECT 0.670 0.310 1.420 0.670 ;
      RECT 0.310 0.670 0.670 1.060 ;
      RECT 1.060 0.670 1.420 1.420 ;
      RECT 0.310 1.060 1.060 1.420 ;
  END
END ring_nw_w0p39_h0p39
