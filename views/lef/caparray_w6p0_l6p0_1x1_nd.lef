# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO caparray_w6p0_l6p0_1x1_nd
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN caparray_w6p0_l6p0_1x1_nd 0 0 ;
  SIZE 7.200 BY 7.200 ;
  SYMMETRY X Y ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.000 7.200 0.600 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.080 1.080 6.120 6.120 ;
    END
  END PLUS
  OBS
    LAYER Metal5 ;
      RECT 0.000 0.600 7.200 7.200 ;
  END
END caparray_w6p0_l6p0_1x1_nd
