# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO caparray_w15p5_l15p5_1x1_nd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN caparray_w15p5_l15p5_1x1_nd 0 0 ;
  SIZE 16.700 BY 16.700 ;
  SYMMETRY X Y ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 16.700 0.600 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.790 0.790 15.910 15.910 ;
    END
  END PLUS
  OBS
    LAYER Metal5 ;
      RECT 0.000 0.600 16.700 16.700 ;
  END
END caparray_w15p5_l15p5_1x1_nd
