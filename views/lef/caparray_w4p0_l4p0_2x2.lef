# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO caparray_w4p0_l4p0_2x2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN caparray_w4p0_l4p0_2x2 0 0 ;
  SIZE 28.320 BY 28.320 ;
  SYMMETRY X Y ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 1.060 1.060 27.260 1.660 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 8.770 8.770 12.550 12.550 ;
    END
  END PLUS
  OBS
    LAYER Metal5 ;
      RECT 2.840 0.320 4.480 1.060 ;
      RECT 9.840 0.320 11.480 1.060 ;
      RECT 16.840 0.320 18.480 1.060 ;
      RECT 23.840 0.320 25.480 1.060 ;
      RECT 1.060 1.660 6.260 5.660 ;
      RECT 8.060 1.660 13.260 5.660 ;
      RECT 15.060 1.660 20.260 5.660 ;
      RECT 22.060 1.660 27.260 5.660 ;
      RECT 1.060 5.660 26.660 6.260 ;
      RECT 26.660 5.660 27.260 27.260 ;
      RECT 1.060 6.260 1.660 8.060 ;
      RECT 5.660 6.260 8.660 8.060 ;
      RECT 12.660 6.260 15.660 8.060 ;
      RECT 19.660 6.260 22.660 8.060 ;
      RECT 1.060 8.060 26.660 8.660 ;
      RECT 1.060 8.660 6.260 12.660 ;
      RECT 8.060 8.660 13.260 12.660 ;
      RECT 15.060 8.660 20.260 12.660 ;
      RECT 22.060 8.660 26.660 12.660 ;
      RECT 0.320 9.840 1.060 11.480 ;
      RECT 27.260 9.840 28.000 11.480 ;
      RECT 1.060 12.660 26.660 13.260 ;
      RECT 1.060 13.260 1.660 15.060 ;
      RECT 5.660 13.260 8.660 15.060 ;
      RECT 12.660 13.260 15.660 15.060 ;
      RECT 19.660 13.260 22.660 15.060 ;
      RECT 1.060 15.060 26.660 15.660 ;
      RECT 1.060 15.660 6.260 19.660 ;
      RECT 8.060 15.660 13.260 19.660 ;
      RECT 15.060 15.660 20.260 19.660 ;
      RECT 22.060 15.660 26.660 19.660 ;
      RECT 0.320 16.840 1.060 18.480 ;
      RECT 27.260 16.840 28.000 18.480 ;
      RECT 1.060 19.660 26.660 20.260 ;
      RECT 1.060 20.260 1.660 22.060 ;
      RECT 5.660 20.260 8.660 22.060 ;
      RECT 12.660 20.260 15.660 22.060 ;
      RECT 19.660 20.260 22.660 22.060 ;
      RECT 1.060 22.060 26.660 22.660 ;
      RECT 1.060 22.660 6.260 26.660 ;
      RECT 8.060 22.660 13.260 26.660 ;
      RECT 15.060 22.660 20.260 26.660 ;
      RECT 22.060 22.660 26.660 26.660 ;
      RECT 1.060 26.660 26.660 27.260 ;
      RECT 2.840 27.260 4.480 28.000 ;
      RECT 9.840 27.260 11.480 28.000 ;
      RECT 16.840 27.260 18.480 28.000 ;
      RECT 23.840 27.260 25.480 28.000 ;
    LAYER TopMetal1 ;
      RECT 2.840 0.000 4.480 1.770 ;
      RECT 9.840 0.000 11.480 1.770 ;
      RECT 16.840 0.000 18.480 1.770 ;
      RECT 23.840 0.000 25.480 1.770 ;
      RECT 1.770 1.770 5.550 5.550 ;
      RECT 8.770 1.770 12.550 5.550 ;
      RECT 15.770 1.770 19.550 5.550 ;
      RECT 22.770 1.770 26.550 5.550 ;
      RECT 1.770 8.770 5.550 12.550 ;
      RECT 15.770 8.770 19.550 12.550 ;
      RECT 22.770 8.770 26.550 12.550 ;
      RECT 0.000 9.840 1.770 11.480 ;
      RECT 12.550 9.840 15.770 11.480 ;
      RECT 26.550 9.840 28.320 11.480 ;
      RECT 9.840 12.550 11.480 15.770 ;
      RECT 16.840 12.550 18.480 15.770 ;
      RECT 1.770 15.770 5.550 19.550 ;
      RECT 8.770 15.770 12.550 16.840 ;
      RECT 15.770 15.770 19.550 19.550 ;
      RECT 22.770 15.770 26.550 19.550 ;
      RECT 0.000 16.840 1.770 18.480 ;
      RECT 8.770 16.840 15.770 18.480 ;
      RECT 26.550 16.840 28.320 18.480 ;
      RECT 8.770 18.480 12.550 19.550 ;
      RECT 1.770 22.770 5.550 26.550 ;
      RECT 8.770 22.770 12.550 26.550 ;
      RECT 15.770 22.770 19.550 26.550 ;
      RECT 22.770 22.770 26.550 26.550 ;
      RECT 2.840 26.550 4.480 28.320 ;
      RECT 9.840 26.550 11.480 28.320 ;
      RECT 16.840 26.550 18.480 28.320 ;
      RECT 23.840 26.550 25.480 28.320 ;
  END
END caparray_w4p0_l4p0_2x2
