# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pushpull_nw5p58l0p18f2_pw88p0l0p4f22
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pushpull_nw5p58l0p18f2_pw88p0l0p4f22 0 0 ;
  SIZE 20.635 BY 20.160 ;
  SYMMETRY X Y ;
  PIN BN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.100 0.670 0.460 ;
    END
  END BN
  PIN BP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 10.670 0.670 11.030 ;
    END
  END BP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.910 0.910 2.210 ;
    END
  END DN
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 6.560 0.910 6.860 ;
    END
  END GN
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.310 0.910 1.610 ;
    END
  END SN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 12.480 0.910 12.780 ;
    END
  END DP
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 18.340 0.910 18.640 ;
    END
  END GP
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 11.880 0.910 12.180 ;
    END
  END SP
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.100 4.285 0.460 ;
      RECT 0.310 0.460 0.670 7.710 ;
      RECT 3.925 0.460 4.285 7.710 ;
      RECT 1.665 1.315 1.955 1.605 ;
      RECT 2.785 1.315 3.075 1.605 ;
      RECT 1.730 1.605 1.890 5.630 ;
      RECT 2.850 1.605 3.010 5.630 ;
      RECT 2.225 1.915 2.515 2.205 ;
      RECT 2.290 2.205 2.450 5.630 ;
      RECT 1.960 5.820 2.220 6.565 ;
      RECT 2.520 5.820 2.780 6.565 ;
      RECT 1.945 6.565 2.235 6.855 ;
      RECT 2.505 6.565 2.795 6.855 ;
      RECT 0.310 7.710 4.285 8.070 ;
      RECT 0.670 10.670 20.325 11.030 ;
      RECT 0.310 11.030 0.670 19.490 ;
      RECT 19.965 11.030 20.325 19.850 ;
      RECT 1.665 11.885 1.955 12.175 ;
      RECT 3.225 11.885 3.515 12.175 ;
      RECT 4.785 11.885 5.075 12.175 ;
      RECT 6.345 11.885 6.635 12.175 ;
      RECT 7.905 11.885 8.195 12.175 ;
      RECT 9.465 11.885 9.755 12.175 ;
      RECT 11.025 11.885 11.315 12.175 ;
      RECT 12.585 11.885 12.875 12.175 ;
      RECT 14.145 11.885 14.435 12.175 ;
      RECT 15.705 11.885 15.995 12.175 ;
      RECT 17.265 11.885 17.555 12.175 ;
      RECT 18.825 11.885 19.115 12.175 ;
      RECT 1.730 12.175 1.890 17.410 ;
      RECT 3.290 12.175 3.450 17.410 ;
      RECT 4.850 12.175 5.010 17.410 ;
      RECT 6.410 12.175 6.570 17.410 ;
      RECT 7.970 12.175 8.130 17.410 ;
      RECT 9.530 12.175 9.690 17.410 ;
      RECT 11.090 12.175 11.250 17.410 ;
      RECT 12.650 12.175 12.810 17.410 ;
      RECT 14.210 12.175 14.370 17.410 ;
      RECT 15.770 12.175 15.930 17.410 ;
      RECT 17.330 12.175 17.490 17.410 ;
      RECT 18.890 12.175 19.050 17.410 ;
      RECT 2.445 12.485 2.735 12.775 ;
      RECT 4.005 12.485 4.295 12.775 ;
      RECT 5.565 12.485 5.855 12.775 ;
      RECT 7.125 12.485 7.415 12.775 ;
      RECT 8.685 12.485 8.975 12.775 ;
      RECT 10.245 12.485 10.535 12.775 ;
      RECT 11.805 12.485 12.095 12.775 ;
      RECT 13.365 12.485 13.655 12.775 ;
      RECT 14.925 12.485 15.215 12.775 ;
      RECT 16.485 12.485 16.775 12.775 ;
      RECT 18.045 12.485 18.335 12.775 ;
      RECT 2.510 12.775 2.670 17.410 ;
      RECT 4.070 12.775 4.230 17.410 ;
      RECT 5.630 12.775 5.790 17.410 ;
      RECT 7.190 12.775 7.350 17.410 ;
      RECT 8.750 12.775 8.910 17.410 ;
      RECT 10.310 12.775 10.470 17.410 ;
      RECT 11.870 12.775 12.030 17.410 ;
      RECT 13.430 12.775 13.590 17.410 ;
      RECT 14.990 12.775 15.150 17.410 ;
      RECT 16.550 12.775 16.710 17.410 ;
      RECT 18.110 12.775 18.270 17.410 ;
      RECT 2.070 17.600 2.330 18.345 ;
      RECT 2.850 17.600 3.110 18.345 ;
      RECT 3.630 17.600 3.890 18.345 ;
      RECT 4.410 17.600 4.670 18.345 ;
      RECT 5.190 17.600 5.450 18.345 ;
      RECT 5.970 17.600 6.230 18.345 ;
      RECT 6.750 17.600 7.010 18.345 ;
      RECT 7.530 17.600 7.790 18.345 ;
      RECT 8.310 17.600 8.570 18.345 ;
      RECT 9.090 17.600 9.350 18.345 ;
      RECT 9.870 17.600 10.130 18.345 ;
      RECT 10.650 17.600 10.910 18.345 ;
      RECT 11.430 17.600 11.690 18.345 ;
      RECT 12.210 17.600 12.470 18.345 ;
      RECT 12.990 17.600 13.250 18.345 ;
      RECT 13.770 17.600 14.030 18.345 ;
      RECT 14.550 17.600 14.810 18.345 ;
      RECT 15.330 17.600 15.590 18.345 ;
      RECT 16.110 17.600 16.370 18.345 ;
      RECT 16.890 17.600 17.150 18.345 ;
      RECT 17.670 17.600 17.930 18.345 ;
      RECT 18.450 17.600 18.710 18.345 ;
      RECT 2.055 18.345 2.345 18.635 ;
      RECT 2.835 18.345 3.125 18.635 ;
      RECT 3.615 18.345 3.905 18.635 ;
      RECT 4.395 18.345 4.685 18.635 ;
      RECT 5.175 18.345 5.465 18.635 ;
      RECT 5.955 18.345 6.245 18.635 ;
      RECT 6.735 18.345 7.025 18.635 ;
      RECT 7.515 18.345 7.805 18.635 ;
      RECT 8.295 18.345 8.585 18.635 ;
      RECT 9.075 18.345 9.365 18.635 ;
      RECT 9.855 18.345 10.145 18.635 ;
      RECT 10.635 18.345 10.925 18.635 ;
      RECT 11.415 18.345 11.705 18.635 ;
      RECT 12.195 18.345 12.485 18.635 ;
      RECT 12.975 18.345 13.265 18.635 ;
      RECT 13.755 18.345 14.045 18.635 ;
      RECT 14.535 18.345 14.825 18.635 ;
      RECT 15.315 18.345 15.605 18.635 ;
      RECT 16.095 18.345 16.385 18.635 ;
      RECT 16.875 18.345 17.165 18.635 ;
      RECT 17.655 18.345 17.945 18.635 ;
      RECT 18.435 18.345 18.725 18.635 ;
      RECT 0.310 19.490 19.965 19.850 ;
    LAYER Metal2 ;
      RECT 0.910 1.310 3.225 1.610 ;
      RECT 0.910 1.910 3.225 2.210 ;
      RECT 0.910 6.560 3.225 6.860 ;
      RECT 0.910 11.880 19.265 12.180 ;
      RECT 0.910 12.480 19.265 12.780 ;
      RECT 0.910 18.340 19.265 18.640 ;
  END
END pushpull_nw5p58l0p18f2_pw88p0l0p4f22
