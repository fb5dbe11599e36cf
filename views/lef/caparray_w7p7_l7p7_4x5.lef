# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO caparray_w7p7_l7p7_4x5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN caparray_w7p7_l7p7_4x5 0 0 ;
  SIZE 75.220 BY 64.520 ;
  SYMMETRY X Y ;
  PIN MINUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 1.060 1.060 74.160 1.660 ;
    END
  END MINUS
  PIN PLUS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT 33.830 23.130 41.390 30.690 ;
    END
  END PLUS
  OBS
    LAYER Metal5 ;
      RECT 4.690 0.320 6.330 1.060 ;
      RECT 15.390 0.320 17.030 1.060 ;
      RECT 26.090 0.320 27.730 1.060 ;
      RECT 36.790 0.320 38.430 1.060 ;
      RECT 47.490 0.320 49.130 1.060 ;
      RECT 58.190 0.320 59.830 1.060 ;
      RECT 68.890 0.320 70.530 1.060 ;
      RECT 1.060 1.660 9.960 9.360 ;
      RECT 11.760 1.660 20.660 9.360 ;
      RECT 22.460 1.660 31.360 9.360 ;
      RECT 33.160 1.660 42.060 9.360 ;
      RECT 43.860 1.660 52.760 9.360 ;
      RECT 54.560 1.660 63.460 9.360 ;
      RECT 65.260 1.660 73.560 9.360 ;
      RECT 73.560 1.660 74.160 63.460 ;
      RECT 1.060 9.360 73.560 9.960 ;
      RECT 1.060 9.960 1.660 11.760 ;
      RECT 9.360 9.960 12.360 11.760 ;
      RECT 20.060 9.960 23.060 11.760 ;
      RECT 30.760 9.960 33.760 11.760 ;
      RECT 41.460 9.960 44.460 11.760 ;
      RECT 52.160 9.960 55.160 11.760 ;
      RECT 62.860 9.960 65.860 11.760 ;
      RECT 1.060 11.760 73.560 12.360 ;
      RECT 1.060 12.360 9.960 20.060 ;
      RECT 11.760 12.360 20.660 20.060 ;
      RECT 22.460 12.360 31.360 20.060 ;
      RECT 33.160 12.360 42.060 20.060 ;
      RECT 43.860 12.360 52.760 20.060 ;
      RECT 54.560 12.360 63.460 20.060 ;
      RECT 65.260 12.360 73.560 20.060 ;
      RECT 0.320 15.390 1.060 17.030 ;
      RECT 74.160 15.390 74.900 17.030 ;
      RECT 1.060 20.060 73.560 20.660 ;
      RECT 1.060 20.660 1.660 22.460 ;
      RECT 9.360 20.660 12.360 22.460 ;
      RECT 20.060 20.660 23.060 22.460 ;
      RECT 30.760 20.660 33.760 22.460 ;
      RECT 41.460 20.660 44.460 22.460 ;
      RECT 52.160 20.660 55.160 22.460 ;
      RECT 62.860 20.660 65.860 22.460 ;
      RECT 1.060 22.460 73.560 23.060 ;
      RECT 1.060 23.060 9.960 30.760 ;
      RECT 11.760 23.060 20.660 30.760 ;
      RECT 22.460 23.060 31.360 30.760 ;
      RECT 33.160 23.060 42.060 30.760 ;
      RECT 43.860 23.060 52.760 30.760 ;
      RECT 54.560 23.060 63.460 30.760 ;
      RECT 65.260 23.060 73.560 30.760 ;
      RECT 0.320 26.090 1.060 27.730 ;
      RECT 74.160 26.090 74.900 27.730 ;
      RECT 1.060 30.760 73.560 31.360 ;
      RECT 1.060 31.360 1.660 33.160 ;
      RECT 9.360 31.360 12.360 33.160 ;
      RECT 20.060 31.360 23.060 33.160 ;
      RECT 30.760 31.360 33.760 33.160 ;
      RECT 41.460 31.360 44.460 33.160 ;
      RECT 52.160 31.360 55.160 33.160 ;
      RECT 62.860 31.360 65.860 33.160 ;
      RECT 1.060 33.160 73.560 33.760 ;
      RECT 1.060 33.760 9.960 41.460 ;
      RECT 11.760 33.760 20.660 41.460 ;
      RECT 22.460 33.760 31.360 41.460 ;
      RECT 33.160 33.760 42.060 41.460 ;
      RECT 43.860 33.760 52.760 41.460 ;
      RECT 54.560 33.760 63.460 41.460 ;
      RECT 65.260 33.760 73.560 41.460 ;
      RECT 0.320 36.790 1.060 38.430 ;
      RECT 74.160 36.790 74.900 38.430 ;
      RECT 1.060 41.460 73.560 42.060 ;
      RECT 1.060 42.060 1.660 43.860 ;
      RECT 9.360 42.060 12.360 43.860 ;
      RECT 20.060 42.060 23.060 43.860 ;
      RECT 30.760 42.060 33.760 43.860 ;
      RECT 41.460 42.060 44.460 43.860 ;
      RECT 52.160 42.060 55.160 43.860 ;
      RECT 62.860 42.060 65.860 43.860 ;
      RECT 1.060 43.860 73.560 44.460 ;
      RECT 1.060 44.460 9.960 52.160 ;
      RECT 11.760 44.460 20.660 52.160 ;
      RECT 22.460 44.460 31.360 52.160 ;
      RECT 33.160 44.460 42.060 52.160 ;
      RECT 43.860 44.460 52.760 52.160 ;
      RECT 54.560 44.460 63.460 52.160 ;
      RECT 65.260 44.460 73.560 52.160 ;
      RECT 0.320 47.490 1.060 49.130 ;
      RECT 74.160 47.490 74.900 49.130 ;
      RECT 1.060 52.160 73.560 52.760 ;
      RECT 1.060 52.760 1.660 54.560 ;
      RECT 9.360 52.760 12.360 54.560 ;
      RECT 20.060 52.760 23.060 54.560 ;
      RECT 30.760 52.760 33.760 54.560 ;
      RECT 41.460 52.760 44.460 54.560 ;
      RECT 52.160 52.760 55.160 54.560 ;
      RECT 62.860 52.760 65.860 54.560 ;
      RECT 1.060 54.560 73.560 55.160 ;
      RECT 1.060 55.160 9.960 62.860 ;
      RECT 11.760 55.160 20.660 62.860 ;
      RECT 22.460 55.160 31.360 62.860 ;
      RECT 33.160 55.160 42.060 62.860 ;
      RECT 43.860 55.160 52.760 62.860 ;
      RECT 54.560 55.160 63.460 62.860 ;
      RECT 65.260 55.160 73.560 62.860 ;
      RECT 1.060 62.860 73.560 63.460 ;
      RECT 4.690 63.460 6.330 64.200 ;
      RECT 15.390 63.460 17.030 64.200 ;
      RECT 26.090 63.460 27.730 64.200 ;
      RECT 36.790 63.460 38.430 64.200 ;
      RECT 47.490 63.460 49.130 64.200 ;
      RECT 58.190 63.460 59.830 64.200 ;
      RECT 68.890 63.460 70.530 64.200 ;
    LAYER TopMetal1 ;
      RECT 4.690 0.000 6.330 1.730 ;
      RECT 15.390 0.000 17.030 1.730 ;
      RECT 26.090 0.000 27.730 1.730 ;
      RECT 36.790 0.000 38.430 1.730 ;
      RECT 47.490 0.000 49.130 1.730 ;
      RECT 58.190 0.000 59.830 1.730 ;
      RECT 68.890 0.000 70.530 1.730 ;
      RECT 1.730 1.730 9.290 9.290 ;
      RECT 12.430 1.730 19.990 9.290 ;
      RECT 23.130 1.730 30.690 9.290 ;
      RECT 33.830 1.730 41.390 9.290 ;
      RECT 44.530 1.730 52.090 9.290 ;
      RECT 55.230 1.730 62.790 9.290 ;
      RECT 65.930 1.730 73.490 9.290 ;
      RECT 1.730 12.430 9.290 19.990 ;
      RECT 12.430 12.430 19.990 15.390 ;
      RECT 23.130 12.430 30.690 15.390 ;
      RECT 33.830 12.430 41.390 15.390 ;
      RECT 44.530 12.430 52.090 15.390 ;
      RECT 55.230 12.430 62.790 19.990 ;
      RECT 65.930 12.430 73.490 19.990 ;
      RECT 0.000 15.390 1.730 17.030 ;
      RECT 12.430 15.390 55.230 17.030 ;
      RECT 73.490 15.390 75.220 17.030 ;
      RECT 12.430 17.030 19.990 19.990 ;
      RECT 23.130 17.030 30.690 19.990 ;
      RECT 33.830 17.030 41.390 19.990 ;
      RECT 44.530 17.030 52.090 19.990 ;
      RECT 15.390 19.990 17.030 23.130 ;
      RECT 26.090 19.990 27.730 23.130 ;
      RECT 36.790 19.990 38.430 23.130 ;
      RECT 47.490 19.990 49.130 23.130 ;
      RECT 58.190 19.990 59.830 23.130 ;
      RECT 1.730 23.130 9.290 30.690 ;
      RECT 12.430 23.130 19.990 26.090 ;
      RECT 23.130 23.130 30.690 26.090 ;
      RECT 44.530 23.130 52.090 26.090 ;
      RECT 55.230 23.130 62.790 30.690 ;
      RECT 65.930 23.130 73.490 30.690 ;
      RECT 0.000 26.090 1.730 27.730 ;
      RECT 12.430 26.090 33.830 27.730 ;
      RECT 41.390 26.090 55.230 27.730 ;
      RECT 73.490 26.090 75.220 27.730 ;
      RECT 12.430 27.730 19.990 30.690 ;
      RECT 23.130 27.730 30.690 30.690 ;
      RECT 44.530 27.730 52.090 30.690 ;
      RECT 15.390 30.690 17.030 33.830 ;
      RECT 26.090 30.690 27.730 33.830 ;
      RECT 36.790 30.690 38.430 33.830 ;
      RECT 47.490 30.690 49.130 33.830 ;
      RECT 58.190 30.690 59.830 33.830 ;
      RECT 1.730 33.830 9.290 41.390 ;
      RECT 12.430 33.830 19.990 36.790 ;
      RECT 23.130 33.830 30.690 36.790 ;
      RECT 33.830 33.830 41.390 36.790 ;
      RECT 44.530 33.830 52.090 36.790 ;
      RECT 55.230 33.830 62.790 41.390 ;
      RECT 65.930 33.830 73.490 41.390 ;
      RECT 0.000 36.790 1.730 38.430 ;
      RECT 12.430 36.790 55.230 38.430 ;
      RECT 73.490 36.790 75.220 38.430 ;
      RECT 12.430 38.430 19.990 41.390 ;
      RECT 23.130 38.430 30.690 41.390 ;
      RECT 33.830 38.430 41.390 41.390 ;
      RECT 44.530 38.430 52.090 41.390 ;
      RECT 15.390 41.390 17.030 44.530 ;
      RECT 26.090 41.390 27.730 44.530 ;
      RECT 36.790 41.390 38.430 44.530 ;
      RECT 47.490 41.390 49.130 44.530 ;
      RECT 58.190 41.390 59.830 44.530 ;
      RECT 1.730 44.530 9.290 52.090 ;
      RECT 12.430 44.530 19.990 47.490 ;
      RECT 23.130 44.530 30.690 47.490 ;
      RECT 33.830 44.530 41.390 47.490 ;
      RECT 44.530 44.530 52.090 47.490 ;
      RECT 55.230 44.530 62.790 52.090 ;
      RECT 65.930 44.530 73.490 52.090 ;
      RECT 0.000 47.490 1.730 49.130 ;
      RECT 12.430 47.490 55.230 49.130 ;
      RECT 73.490 47.490 75.220 49.130 ;
      RECT 12.430 49.130 19.990 52.090 ;
      RECT 23.130 49.130 30.690 52.090 ;
      RECT 33.830 49.130 41.390 52.090 ;
      RECT 44.530 49.130 52.090 52.090 ;
      RECT 1.730 55.230 9.290 62.790 ;
      RECT 12.430 55.230 19.990 62.790 ;
      RECT 23.130 55.230 30.690 62.790 ;
      RECT 33.830 55.230 41.390 62.790 ;
      RECT 44.530 55.230 52.090 62.790 ;
      RECT 55.230 55.230 62.790 62.790 ;
      RECT 65.930 55.230 73.490 62.790 ;
      RECT 4.690 62.790 6.330 64.520 ;
      RECT 15.390 62.790 17.030 64.520 ;
      RECT 26.090 62.790 27.730 64.520 ;
      RECT 36.790 62.790 38.430 64.520 ;
      RECT 47.490 62.790 49.130 64.520 ;
      RECT 58.190 62.790 59.830 64.520 ;
      RECT 68.890 62.790 70.530 64.520 ;
  END
END caparray_w7p7_l7p7_4x5
