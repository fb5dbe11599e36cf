# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO caparray_w10p0_l5p0_2x3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN caparray_w10p0_l5p0_2x3 0 0 ;
  SIZE 65.320 BY 32.320 ;
  SYMMETRY X Y ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 1.060 1.060 64.260 1.660 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 27.620 9.640 37.700 14.680 ;
    END
  END PLUS
  OBS
    LAYER Metal5 ;
      RECT 5.840 0.320 7.480 1.060 ;
      RECT 18.840 0.320 20.480 1.060 ;
      RECT 31.840 0.320 33.480 1.060 ;
      RECT 44.840 0.320 46.480 1.060 ;
      RECT 57.840 0.320 59.480 1.060 ;
      RECT 1.060 1.660 12.260 6.660 ;
      RECT 14.060 1.660 25.260 6.660 ;
      RECT 27.060 1.660 38.260 6.660 ;
      RECT 40.060 1.660 51.260 6.660 ;
      RECT 53.060 1.660 63.660 6.660 ;
      RECT 63.660 1.660 64.260 31.260 ;
      RECT 1.060 6.660 63.660 7.260 ;
      RECT 1.060 7.260 1.660 9.060 ;
      RECT 11.660 7.260 14.660 9.060 ;
      RECT 24.660 7.260 27.660 9.060 ;
      RECT 37.660 7.260 40.660 9.060 ;
      RECT 50.660 7.260 53.660 9.060 ;
      RECT 1.060 9.060 63.660 9.660 ;
      RECT 1.060 9.660 12.260 14.660 ;
      RECT 14.060 9.660 25.260 14.660 ;
      RECT 27.060 9.660 38.260 14.660 ;
      RECT 40.060 9.660 51.260 14.660 ;
      RECT 53.060 9.660 63.660 14.660 ;
      RECT 0.320 11.340 1.060 12.980 ;
      RECT 64.260 11.340 65.000 12.980 ;
      RECT 1.060 14.660 63.660 15.260 ;
      RECT 1.060 15.260 1.660 17.060 ;
      RECT 11.660 15.260 14.660 17.060 ;
      RECT 24.660 15.260 27.660 17.060 ;
      RECT 37.660 15.260 40.660 17.060 ;
      RECT 50.660 15.260 53.660 17.060 ;
      RECT 1.060 17.060 63.660 17.660 ;
      RECT 1.060 17.660 12.260 22.660 ;
      RECT 14.060 17.660 25.260 22.660 ;
      RECT 27.060 17.660 38.260 22.660 ;
      RECT 40.060 17.660 51.260 22.660 ;
      RECT 53.060 17.660 63.660 22.660 ;
      RECT 0.320 19.340 1.060 20.980 ;
      RECT 64.260 19.340 65.000 20.980 ;
      RECT 1.060 22.660 63.660 23.260 ;
      RECT 1.060 23.260 1.660 25.060 ;
      RECT 11.660 23.260 14.660 25.060 ;
      RECT 24.660 23.260 27.660 25.060 ;
      RECT 37.660 23.260 40.660 25.060 ;
      RECT 50.660 23.260 53.660 25.060 ;
      RECT 1.060 25.060 63.660 25.660 ;
      RECT 1.060 25.660 12.260 30.660 ;
      RECT 14.060 25.660 25.260 30.660 ;
      RECT 27.060 25.660 38.260 30.660 ;
      RECT 40.060 25.660 51.260 30.660 ;
      RECT 53.060 25.660 63.660 30.660 ;
      RECT 1.060 30.660 63.660 31.260 ;
      RECT 5.840 31.260 7.480 32.000 ;
      RECT 18.840 31.260 20.480 32.000 ;
      RECT 31.840 31.260 33.480 32.000 ;
      RECT 44.840 31.260 46.480 32.000 ;
      RECT 57.840 31.260 59.480 32.000 ;
    LAYER TopMetal1 ;
      RECT 5.840 0.000 7.480 1.640 ;
      RECT 18.840 0.000 20.480 1.640 ;
      RECT 31.840 0.000 33.480 1.640 ;
      RECT 44.840 0.000 46.480 1.640 ;
      RECT 57.840 0.000 59.480 1.640 ;
      RECT 1.620 1.640 11.700 6.680 ;
      RECT 14.620 1.640 24.700 6.680 ;
      RECT 27.620 1.640 37.700 6.680 ;
      RECT 40.620 1.640 50.700 6.680 ;
      RECT 53.620 1.640 63.700 6.680 ;
      RECT 1.620 9.640 11.700 14.680 ;
      RECT 14.620 9.640 24.700 14.680 ;
      RECT 40.620 9.640 50.700 14.680 ;
      RECT 53.620 9.640 63.700 14.680 ;
      RECT 0.000 11.340 1.620 12.980 ;
      RECT 24.700 11.340 27.620 12.980 ;
      RECT 37.700 11.340 40.620 12.980 ;
      RECT 63.700 11.340 65.320 12.980 ;
      RECT 18.840 14.680 20.480 17.640 ;
      RECT 31.840 14.680 33.480 17.640 ;
      RECT 44.840 14.680 46.480 17.640 ;
      RECT 1.620 17.640 11.700 22.680 ;
      RECT 14.620 17.640 24.700 19.340 ;
      RECT 27.620 17.640 37.700 19.340 ;
      RECT 40.620 17.640 50.700 22.680 ;
      RECT 53.620 17.640 63.700 22.680 ;
      RECT 0.000 19.340 1.620 20.980 ;
      RECT 14.620 19.340 40.620 20.980 ;
      RECT 63.700 19.340 65.320 20.980 ;
      RECT 14.620 20.980 24.700 22.680 ;
      RECT 27.620 20.980 37.700 22.680 ;
      RECT 1.620 25.640 11.700 30.680 ;
      RECT 14.620 25.640 24.700 30.680 ;
      RECT 27.620 25.640 37.700 30.680 ;
      RECT 40.620 25.640 50.700 30.680 ;
      RECT 53.620 25.640 63.700 30.680 ;
      RECT 5.840 30.680 7.480 32.320 ;
      RECT 18.840 30.680 20.480 32.320 ;
      RECT 31.840 30.680 33.480 32.320 ;
      RECT 44.840 30.680 46.480 32.320 ;
      RECT 57.840 30.680 59.480 32.320 ;
  END
END caparray_w10p0_l5p0_2x3
