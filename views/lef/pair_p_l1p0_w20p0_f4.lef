# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pair_p_l1p0_w20p0_f4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_p_l1p0_w20p0_f4 0 0 ;
  SIZE 19.195 BY 20.660 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 0.670 0.670 ;
    END
  END B
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 9.580 0.910 9.880 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 10.180 0.910 10.480 ;
    END
  END G2
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.720 0.910 3.020 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.120 0.910 2.420 ;
    END
  END D2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 10.780 0.910 11.080 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 18.885 0.670 ;
      RECT 0.310 0.670 0.670 19.990 ;
      RECT 18.525 0.670 18.885 19.990 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 3.465 1.525 3.755 1.815 ;
      RECT 4.845 1.525 5.135 1.815 ;
      RECT 5.745 1.525 6.035 1.815 ;
      RECT 8.025 1.525 8.315 1.815 ;
      RECT 10.305 1.525 10.595 1.815 ;
      RECT 12.585 1.525 12.875 1.815 ;
      RECT 14.865 1.525 15.155 1.815 ;
      RECT 16.245 1.525 16.535 1.815 ;
      RECT 1.580 1.815 1.740 10.785 ;
      RECT 3.530 1.815 3.690 8.650 ;
      RECT 4.910 1.815 5.070 8.650 ;
      RECT 5.810 1.815 5.970 8.650 ;
      RECT 8.090 1.815 8.250 8.650 ;
      RECT 10.370 1.815 10.530 8.650 ;
      RECT 12.650 1.815 12.810 8.650 ;
      RECT 14.930 1.815 15.090 8.650 ;
      RECT 16.310 1.815 16.470 8.650 ;
      RECT 2.115 2.125 2.405 2.415 ;
      RECT 9.405 2.125 9.695 2.415 ;
      RECT 11.685 2.125 11.975 2.415 ;
      RECT 2.180 2.415 2.340 18.245 ;
      RECT 9.470 2.415 9.630 8.650 ;
      RECT 11.750 2.415 11.910 8.650 ;
      RECT 2.715 2.725 3.005 3.015 ;
      RECT 7.125 2.725 7.415 3.015 ;
      RECT 13.965 2.725 14.255 3.015 ;
      RECT 2.780 3.015 2.940 17.645 ;
      RECT 7.190 3.015 7.350 8.650 ;
      RECT 14.030 3.015 14.190 8.650 ;
      RECT 4.170 8.840 4.430 10.785 ;
      RECT 6.450 8.840 6.710 9.585 ;
      RECT 8.730 8.840 8.990 10.185 ;
      RECT 11.010 8.840 11.270 10.185 ;
      RECT 13.290 8.840 13.550 9.585 ;
      RECT 15.570 8.840 15.830 10.785 ;
      RECT 6.435 9.585 6.725 9.875 ;
      RECT 9.855 9.585 10.145 9.875 ;
      RECT 12.135 9.585 12.425 9.875 ;
      RECT 13.275 9.585 13.565 9.875 ;
      RECT 9.870 9.875 10.130 11.820 ;
      RECT 12.150 9.875 12.410 11.820 ;
      RECT 7.575 10.185 7.865 10.475 ;
      RECT 8.715 10.185 9.005 10.475 ;
      RECT 10.995 10.185 11.285 10.475 ;
      RECT 14.415 10.185 14.705 10.475 ;
      RECT 7.590 10.475 7.850 11.820 ;
      RECT 14.430 10.475 14.690 11.820 ;
      RECT 1.515 10.785 1.805 11.075 ;
      RECT 4.155 10.785 4.445 11.075 ;
      RECT 5.295 10.785 5.585 11.075 ;
      RECT 15.555 10.785 15.845 11.075 ;
      RECT 16.695 10.785 16.985 11.075 ;
      RECT 1.580 11.075 1.740 18.845 ;
      RECT 5.310 11.075 5.570 11.820 ;
      RECT 16.710 11.075 16.970 11.820 ;
      RECT 4.670 12.010 4.830 18.845 ;
      RECT 6.050 12.010 6.210 18.845 ;
      RECT 6.950 12.010 7.110 18.845 ;
      RECT 8.330 12.010 8.490 18.245 ;
      RECT 9.230 12.010 9.390 18.845 ;
      RECT 10.610 12.010 10.770 17.645 ;
      RECT 11.510 12.010 11.670 18.845 ;
      RECT 12.890 12.010 13.050 17.645 ;
      RECT 13.790 12.010 13.950 18.845 ;
      RECT 15.170 12.010 15.330 18.245 ;
      RECT 16.070 12.010 16.230 18.845 ;
      RECT 17.450 12.010 17.610 18.845 ;
      RECT 2.715 17.645 3.005 17.935 ;
      RECT 10.545 17.645 10.835 17.935 ;
      RECT 12.825 17.645 13.115 17.935 ;
      RECT 2.115 18.245 2.405 18.535 ;
      RECT 8.265 18.245 8.555 18.535 ;
      RECT 15.105 18.245 15.395 18.535 ;
      RECT 1.515 18.845 1.805 19.135 ;
      RECT 4.605 18.845 4.895 19.135 ;
      RECT 5.985 18.845 6.275 19.135 ;
      RECT 6.885 18.845 7.175 19.135 ;
      RECT 9.165 18.845 9.455 19.135 ;
      RECT 11.445 18.845 11.735 19.135 ;
      RECT 13.725 18.845 14.015 19.135 ;
      RECT 16.005 18.845 16.295 19.135 ;
      RECT 17.385 18.845 17.675 19.135 ;
      RECT 0.310 19.990 18.885 20.350 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 17.825 1.820 ;
      RECT 0.910 2.120 17.825 2.420 ;
      RECT 0.910 2.720 17.825 3.020 ;
      RECT 0.910 9.580 17.825 9.880 ;
      RECT 0.910 10.180 17.825 10.480 ;
      RECT 0.910 10.780 17.825 11.080 ;
      RECT 1.370 17.640 17.825 17.940 ;
      RECT 1.370 18.240 17.825 18.540 ;
      RECT 1.370 18.840 17.825 19.140 ;
  END
END pair_p_l1p0_w20p0_f4
