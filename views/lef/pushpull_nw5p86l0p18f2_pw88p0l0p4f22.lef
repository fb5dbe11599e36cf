# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pushpull_nw5p86l0p18f2_pw88p0l0p4f22
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pushpull_nw5p86l0p18f2_pw88p0l0p4f22 0 0 ;
  SIZE 20.635 BY 20.300 ;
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
        RECT 0.310 10.810 0.670 11.170 ;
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
        RECT 0.310 6.700 0.910 7.000 ;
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
        RECT 0.310 12.620 0.910 12.920 ;
    END
  END DP
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 18.480 0.910 18.780 ;
    END
  END GP
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 12.020 0.910 12.320 ;
    END
  END SP
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.100 4.285 0.460 ;
      RECT 0.310 0.460 0.670 7.850 ;
      RECT 3.925 0.460 4.285 7.850 ;
      RECT 1.665 1.315 1.955 1.605 ;
      RECT 2.785 1.315 3.075 1.605 ;
      RECT 1.730 1.605 1.890 5.770 ;
      RECT 2.850 1.605 3.010 5.770 ;
      RECT 2.225 1.915 2.515 2.205 ;
      RECT 2.290 2.205 2.450 5.770 ;
      RECT 1.960 5.960 2.220 6.705 ;
      RECT 2.520 5.960 2.780 6.705 ;
      RECT 1.945 6.705 2.235 6.995 ;
      RECT 2.505 6.705 2.795 6.995 ;
      RECT 0.310 7.850 4.285 8.210 ;
      RECT 0.670 10.810 20.325 11.170 ;
      RECT 0.310 11.170 0.670 19.630 ;
      RECT 19.965 11.170 20.325 19.990 ;
      RECT 1.665 12.025 1.955 12.315 ;
      RECT 3.225 12.025 3.515 12.315 ;
      RECT 4.785 12.025 5.075 12.315 ;
      RECT 6.345 12.025 6.635 12.315 ;
      RECT 7.905 12.025 8.195 12.315 ;
      RECT 9.465 12.025 9.755 12.315 ;
      RECT 11.025 12.025 11.315 12.315 ;
      RECT 12.585 12.025 12.875 12.315 ;
      RECT 14.145 12.025 14.435 12.315 ;
      RECT 15.705 12.025 15.995 12.315 ;
      RECT 17.265 12.025 17.555 12.315 ;
      RECT 18.825 12.025 19.115 12.315 ;
      RECT 1.730 12.315 1.890 17.550 ;
      RECT 3.290 12.315 3.450 17.550 ;
      RECT 4.850 12.315 5.010 17.550 ;
      RECT 6.410 12.315 6.570 17.550 ;
      RECT 7.970 12.315 8.130 17.550 ;
      RECT 9.530 12.315 9.690 17.550 ;
      RECT 11.090 12.315 11.250 17.550 ;
      RECT 12.650 12.315 12.810 17.550 ;
      RECT 14.210 12.315 14.370 17.550 ;
      RECT 15.770 12.315 15.930 17.550 ;
      RECT 17.330 12.315 17.490 17.550 ;
      RECT 18.890 12.315 19.050 17.550 ;
      RECT 2.445 12.625 2.735 12.915 ;
      RECT 4.005 12.625 4.295 12.915 ;
      RECT 5.565 12.625 5.855 12.915 ;
      RECT 7.125 12.625 7.415 12.915 ;
      RECT 8.685 12.625 8.975 12.915 ;
      RECT 10.245 12.625 10.535 12.915 ;
      RECT 11.805 12.625 12.095 12.915 ;
      RECT 13.365 12.625 13.655 12.915 ;
      RECT 14.925 12.625 15.215 12.915 ;
      RECT 16.485 12.625 16.775 12.915 ;
      RECT 18.045 12.625 18.335 12.915 ;
      RECT 2.510 12.915 2.670 17.550 ;
      RECT 4.070 12.915 4.230 17.550 ;
      RECT 5.630 12.915 5.790 17.550 ;
      RECT 7.190 12.915 7.350 17.550 ;
      RECT 8.750 12.915 8.910 17.550 ;
      RECT 10.310 12.915 10.470 17.550 ;
      RECT 11.870 12.915 12.030 17.550 ;
      RECT 13.430 12.915 13.590 17.550 ;
      RECT 14.990 12.915 15.150 17.550 ;
      RECT 16.550 12.915 16.710 17.550 ;
      RECT 18.110 12.915 18.270 17.550 ;
      RECT 2.070 17.740 2.330 18.485 ;
      RECT 2.850 17.740 3.110 18.485 ;
      RECT 3.630 17.740 3.890 18.485 ;
      RECT 4.410 17.740 4.670 18.485 ;
      RECT 5.190 17.740 5.450 18.485 ;
      RECT 5.970 17.740 6.230 18.485 ;
      RECT 6.750 17.740 7.010 18.485 ;
      RECT 7.530 17.740 7.790 18.485 ;
      RECT 8.310 17.740 8.570 18.485 ;
      RECT 9.090 17.740 9.350 18.485 ;
      RECT 9.870 17.740 10.130 18.485 ;
      RECT 10.650 17.740 10.910 18.485 ;
      RECT 11.430 17.740 11.690 18.485 ;
      RECT 12.210 17.740 12.470 18.485 ;
      RECT 12.990 17.740 13.250 18.485 ;
      RECT 13.770 17.740 14.030 18.485 ;
      RECT 14.550 17.740 14.810 18.485 ;
      RECT 15.330 17.740 15.590 18.485 ;
      RECT 16.110 17.740 16.370 18.485 ;
      RECT 16.890 17.740 17.150 18.485 ;
      RECT 17.670 17.740 17.930 18.485 ;
      RECT 18.450 17.740 18.710 18.485 ;
      RECT 2.055 18.485 2.345 18.775 ;
      RECT 2.835 18.485 3.125 18.775 ;
      RECT 3.615 18.485 3.905 18.775 ;
      RECT 4.395 18.485 4.685 18.775 ;
      RECT 5.175 18.485 5.465 18.775 ;
      RECT 5.955 18.485 6.245 18.775 ;
      RECT 6.735 18.485 7.025 18.775 ;
      RECT 7.515 18.485 7.805 18.775 ;
      RECT 8.295 18.485 8.585 18.775 ;
      RECT 9.075 18.485 9.365 18.775 ;
      RECT 9.855 18.485 10.145 18.775 ;
      RECT 10.635 18.485 10.925 18.775 ;
      RECT 11.415 18.485 11.705 18.775 ;
      RECT 12.195 18.485 12.485 18.775 ;
      RECT 12.975 18.485 13.265 18.775 ;
      RECT 13.755 18.485 14.045 18.775 ;
      RECT 14.535 18.485 14.825 18.775 ;
      RECT 15.315 18.485 15.605 18.775 ;
      RECT 16.095 18.485 16.385 18.775 ;
      RECT 16.875 18.485 17.165 18.775 ;
      RECT 17.655 18.485 17.945 18.775 ;
      RECT 18.435 18.485 18.725 18.775 ;
      RECT 0.310 19.630 19.965 19.990 ;
    LAYER Metal2 ;
      RECT 0.910 1.310 3.225 1.610 ;
      RECT 0.910 1.910 3.225 2.210 ;
      RECT 0.910 6.700 3.225 7.000 ;
      RECT 0.910 12.020 19.265 12.320 ;
      RECT 0.910 12.620 19.265 12.920 ;
      RECT 0.910 18.480 19.265 18.780 ;
  END
END pushpull_nw5p86l0p18f2_pw88p0l0p4f22
