# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO caparray_w8p0_l8p0_4x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN caparray_w8p0_l8p0_4x4 0 0 ;
  SIZE 66.320 BY 66.320 ;
  SYMMETRY X Y ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 1.060 1.060 65.260 1.660 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 23.880 23.880 31.440 31.440 ;
    END
  END PLUS
  OBS
    LAYER Metal5 ;
      RECT 4.840 0.320 6.480 1.060 ;
      RECT 15.840 0.320 17.480 1.060 ;
      RECT 26.840 0.320 28.480 1.060 ;
      RECT 37.840 0.320 39.480 1.060 ;
      RECT 48.840 0.320 50.480 1.060 ;
      RECT 59.840 0.320 61.480 1.060 ;
      RECT 1.060 1.660 10.260 9.660 ;
      RECT 12.060 1.660 21.260 9.660 ;
      RECT 23.060 1.660 32.260 9.660 ;
      RECT 34.060 1.660 43.260 9.660 ;
      RECT 45.060 1.660 54.260 9.660 ;
      RECT 56.060 1.660 65.260 9.660 ;
      RECT 1.060 9.660 64.660 10.260 ;
      RECT 64.660 9.660 65.260 65.260 ;
      RECT 1.060 10.260 1.660 12.060 ;
      RECT 9.660 10.260 12.660 12.060 ;
      RECT 20.660 10.260 23.660 12.060 ;
      RECT 31.660 10.260 34.660 12.060 ;
      RECT 42.660 10.260 45.660 12.060 ;
      RECT 53.660 10.260 56.660 12.060 ;
      RECT 1.060 12.060 64.660 12.660 ;
      RECT 1.060 12.660 10.260 20.660 ;
      RECT 12.060 12.660 21.260 20.660 ;
      RECT 23.060 12.660 32.260 20.660 ;
      RECT 34.060 12.660 43.260 20.660 ;
      RECT 45.060 12.660 54.260 20.660 ;
      RECT 56.060 12.660 64.660 20.660 ;
      RECT 0.320 15.840 1.060 17.480 ;
      RECT 65.260 15.840 66.000 17.480 ;
      RECT 1.060 20.660 64.660 21.260 ;
      RECT 1.060 21.260 1.660 23.060 ;
      RECT 9.660 21.260 12.660 23.060 ;
      RECT 20.660 21.260 23.660 23.060 ;
      RECT 31.660 21.260 34.660 23.060 ;
      RECT 42.660 21.260 45.660 23.060 ;
      RECT 53.660 21.260 56.660 23.060 ;
      RECT 1.060 23.060 64.660 23.660 ;
      RECT 1.060 23.660 10.260 31.660 ;
      RECT 12.060 23.660 21.260 31.660 ;
      RECT 23.060 23.660 32.260 31.660 ;
      RECT 34.060 23.660 43.260 31.660 ;
      RECT 45.060 23.660 54.260 31.660 ;
      RECT 56.060 23.660 64.660 31.660 ;
      RECT 0.320 26.840 1.060 28.480 ;
      RECT 65.260 26.840 66.000 28.480 ;
      RECT 1.060 31.660 64.660 32.260 ;
      RECT 1.060 32.260 1.660 34.060 ;
      RECT 9.660 32.260 12.660 34.060 ;
      RECT 20.660 32.260 23.660 34.060 ;
      RECT 31.660 32.260 34.660 34.060 ;
      RECT 42.660 32.260 45.660 34.060 ;
      RECT 53.660 32.260 56.660 34.060 ;
      RECT 1.060 34.060 64.660 34.660 ;
      RECT 1.060 34.660 10.260 42.660 ;
      RECT 12.060 34.660 21.260 42.660 ;
      RECT 23.060 34.660 32.260 42.660 ;
      RECT 34.060 34.660 43.260 42.660 ;
      RECT 45.060 34.660 54.260 42.660 ;
      RECT 56.060 34.660 64.660 42.660 ;
      RECT 0.320 37.840 1.060 39.480 ;
      RECT 65.260 37.840 66.000 39.480 ;
      RECT 1.060 42.660 64.660 43.260 ;
      RECT 1.060 43.260 1.660 45.060 ;
      RECT 9.660 43.260 12.660 45.060 ;
      RECT 20.660 43.260 23.660 45.060 ;
      RECT 31.660 43.260 34.660 45.060 ;
      RECT 42.660 43.260 45.660 45.060 ;
      RECT 53.660 43.260 56.660 45.060 ;
      RECT 1.060 45.060 64.660 45.660 ;
      RECT 1.060 45.660 10.260 53.660 ;
      RECT 12.060 45.660 21.260 53.660 ;
      RECT 23.060 45.660 32.260 53.660 ;
      RECT 34.060 45.660 43.260 53.660 ;
      RECT 45.060 45.660 54.260 53.660 ;
      RECT 56.060 45.660 64.660 53.660 ;
      RECT 0.320 48.840 1.060 50.480 ;
      RECT 65.260 48.840 66.000 50.480 ;
      RECT 1.060 53.660 64.660 54.260 ;
      RECT 1.060 54.260 1.660 56.060 ;
      RECT 9.660 54.260 12.660 56.060 ;
      RECT 20.660 54.260 23.660 56.060 ;
      RECT 31.660 54.260 34.660 56.060 ;
      RECT 42.660 54.260 45.660 56.060 ;
      RECT 53.660 54.260 56.660 56.060 ;
      RECT 1.060 56.060 64.660 56.660 ;
      RECT 1.060 56.660 10.260 64.660 ;
      RECT 12.060 56.660 21.260 64.660 ;
      RECT 23.060 56.660 32.260 64.660 ;
      RECT 34.060 56.660 43.260 64.660 ;
      RECT 45.060 56.660 54.260 64.660 ;
      RECT 56.060 56.660 64.660 64.660 ;
      RECT 1.060 64.660 64.660 65.260 ;
      RECT 4.840 65.260 6.480 66.000 ;
      RECT 15.840 65.260 17.480 66.000 ;
      RECT 26.840 65.260 28.480 66.000 ;
      RECT 37.840 65.260 39.480 66.000 ;
      RECT 48.840 65.260 50.480 66.000 ;
      RECT 59.840 65.260 61.480 66.000 ;
    LAYER TopMetal1 ;
      RECT 4.840 0.000 6.480 1.880 ;
      RECT 15.840 0.000 17.480 1.880 ;
      RECT 26.840 0.000 28.480 1.880 ;
      RECT 37.840 0.000 39.480 1.880 ;
      RECT 48.840 0.000 50.480 1.880 ;
      RECT 59.840 0.000 61.480 1.880 ;
      RECT 1.880 1.880 9.440 9.440 ;
      RECT 12.880 1.880 20.440 9.440 ;
      RECT 23.880 1.880 31.440 9.440 ;
      RECT 34.880 1.880 42.440 9.440 ;
      RECT 45.880 1.880 53.440 9.440 ;
      RECT 56.880 1.880 64.440 9.440 ;
      RECT 1.880 12.880 9.440 20.440 ;
      RECT 12.880 12.880 20.440 15.840 ;
      RECT 23.880 12.880 31.440 15.840 ;
      RECT 34.880 12.880 42.440 15.840 ;
      RECT 45.880 12.880 53.440 20.440 ;
      RECT 56.880 12.880 64.440 20.440 ;
      RECT 0.000 15.840 1.880 17.480 ;
      RECT 12.880 15.840 45.880 17.480 ;
      RECT 64.440 15.840 66.320 17.480 ;
      RECT 12.880 17.480 20.440 20.440 ;
      RECT 23.880 17.480 31.440 20.440 ;
      RECT 34.880 17.480 42.440 20.440 ;
      RECT 15.840 20.440 17.480 34.880 ;
      RECT 26.840 20.440 28.480 23.880 ;
      RECT 37.840 20.440 39.480 23.880 ;
      RECT 48.840 20.440 50.480 23.880 ;
      RECT 1.880 23.880 9.440 31.440 ;
      RECT 12.880 23.880 15.840 31.440 ;
      RECT 17.480 23.880 20.440 31.440 ;
      RECT 34.880 23.880 42.440 26.840 ;
      RECT 45.880 23.880 53.440 31.440 ;
      RECT 56.880 23.880 64.440 31.440 ;
      RECT 0.000 26.840 1.880 28.480 ;
      RECT 20.440 26.840 23.880 28.480 ;
      RECT 31.440 26.840 45.880 28.480 ;
      RECT 64.440 26.840 66.320 28.480 ;
      RECT 34.880 28.480 42.440 31.440 ;
      RECT 26.840 31.440 28.480 34.880 ;
      RECT 37.840 31.440 39.480 34.880 ;
      RECT 48.840 31.440 50.480 34.880 ;
      RECT 1.880 34.880 9.440 42.440 ;
      RECT 12.880 34.880 20.440 37.840 ;
      RECT 23.880 34.880 31.440 37.840 ;
      RECT 34.880 34.880 42.440 37.840 ;
      RECT 45.880 34.880 53.440 42.440 ;
      RECT 56.880 34.880 64.440 42.440 ;
      RECT 0.000 37.840 1.880 39.480 ;
      RECT 12.880 37.840 45.880 39.480 ;
      RECT 64.440 37.840 66.320 39.480 ;
      RECT 12.880 39.480 20.440 42.440 ;
      RECT 23.880 39.480 31.440 42.440 ;
      RECT 34.880 39.480 42.440 42.440 ;
      RECT 15.840 42.440 17.480 45.880 ;
      RECT 26.840 42.440 28.480 45.880 ;
      RECT 37.840 42.440 39.480 45.880 ;
      RECT 48.840 42.440 50.480 45.880 ;
      RECT 1.880 45.880 9.440 53.440 ;
      RECT 12.880 45.880 20.440 48.840 ;
      RECT 23.880 45.880 31.440 48.840 ;
      RECT 34.880 45.880 42.440 48.840 ;
      RECT 45.880 45.880 53.440 53.440 ;
      RECT 56.880 45.880 64.440 53.440 ;
      RECT 0.000 48.840 1.880 50.480 ;
      RECT 12.880 48.840 45.880 50.480 ;
      RECT 64.440 48.840 66.320 50.480 ;
      RECT 12.880 50.480 20.440 53.440 ;
      RECT 23.880 50.480 31.440 53.440 ;
      RECT 34.880 50.480 42.440 53.440 ;
      RECT 1.880 56.880 9.440 64.440 ;
      RECT 12.880 56.880 20.440 64.440 ;
      RECT 23.880 56.880 31.440 64.440 ;
      RECT 34.880 56.880 42.440 64.440 ;
      RECT 45.880 56.880 53.440 64.440 ;
      RECT 56.880 56.880 64.440 64.440 ;
      RECT 4.840 64.440 6.480 66.320 ;
      RECT 15.840 64.440 17.480 66.320 ;
      RECT 26.840 64.440 28.480 66.320 ;
      RECT 37.840 64.440 39.480 66.320 ;
      RECT 48.840 64.440 50.480 66.320 ;
      RECT 59.840 64.440 61.480 66.320 ;
  END
END caparray_w8p0_l8p0_4x4
