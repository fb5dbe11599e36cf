# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO ring_sub_w0p51_h1p01
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ring_sub_w0p51_h1p01 0 0 ;
  SIZE 1.430 BY 1.930 ;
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
      RECT 0.460 0.100 1.330 0.460 ;
      RECT 0.100 0.460 0.460 1.470 ;
      RECT 0.970 0.460 1.330 1.470 ;
      RECT 0.100 1.470 1.330 1.830 ;
  END
END ring_sub_w0p51_h1p01
