# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pair_p_l2p0_w6p0_f6
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_p_l2p0_w6p0_f6 0 0 ;
  SIZE 32.255 BY 12.660 ;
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
        RECT 0.310 5.580 0.910 5.880 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 6.180 0.910 6.480 ;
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
        RECT 0.310 6.780 0.910 7.080 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 31.945 0.670 ;
      RECT 0.310 0.670 0.670 11.990 ;
      RECT 31.585 0.670 31.945 12.350 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 3.465 1.525 3.755 1.815 ;
      RECT 5.845 1.525 6.135 1.815 ;
      RECT 6.745 1.525 7.035 1.815 ;
      RECT 10.025 1.525 10.315 1.815 ;
      RECT 13.305 1.525 13.595 1.815 ;
      RECT 16.585 1.525 16.875 1.815 ;
      RECT 19.865 1.525 20.155 1.815 ;
      RECT 23.145 1.525 23.435 1.815 ;
      RECT 26.425 1.525 26.715 1.815 ;
      RECT 28.805 1.525 29.095 1.815 ;
      RECT 1.580 1.815 1.740 6.785 ;
      RECT 3.530 1.815 3.690 4.650 ;
      RECT 5.910 1.815 6.070 4.650 ;
      RECT 6.810 1.815 6.970 4.650 ;
      RECT 10.090 1.815 10.250 4.650 ;
      RECT 13.370 1.815 13.530 4.650 ;
      RECT 16.650 1.815 16.810 4.650 ;
      RECT 19.930 1.815 20.090 4.650 ;
      RECT 23.210 1.815 23.370 4.650 ;
      RECT 26.490 1.815 26.650 4.650 ;
      RECT 28.870 1.815 29.030 4.650 ;
      RECT 2.115 2.125 2.405 2.415 ;
      RECT 12.405 2.125 12.695 2.415 ;
      RECT 15.685 2.125 15.975 2.415 ;
      RECT 25.525 2.125 25.815 2.415 ;
      RECT 2.180 2.415 2.340 10.245 ;
      RECT 12.470 2.415 12.630 4.650 ;
      RECT 15.750 2.415 15.910 4.650 ;
      RECT 25.590 2.415 25.750 4.650 ;
      RECT 2.715 2.725 3.005 3.015 ;
      RECT 9.125 2.725 9.415 3.015 ;
      RECT 18.965 2.725 19.255 3.015 ;
      RECT 22.245 2.725 22.535 3.015 ;
      RECT 2.780 3.015 2.940 9.645 ;
      RECT 9.190 3.015 9.350 4.650 ;
      RECT 19.030 3.015 19.190 4.650 ;
      RECT 22.310 3.015 22.470 4.650 ;
      RECT 4.670 4.840 4.930 6.785 ;
      RECT 7.950 4.840 8.210 5.585 ;
      RECT 11.230 4.840 11.490 6.185 ;
      RECT 14.510 4.840 14.770 6.185 ;
      RECT 17.790 4.840 18.050 5.585 ;
      RECT 21.070 4.840 21.330 5.585 ;
      RECT 24.350 4.840 24.610 6.185 ;
      RECT 27.630 4.840 27.890 6.785 ;
      RECT 7.935 5.585 8.225 5.875 ;
      RECT 12.855 5.585 13.145 5.875 ;
      RECT 16.135 5.585 16.425 5.875 ;
      RECT 17.775 5.585 18.065 5.875 ;
      RECT 21.055 5.585 21.345 5.875 ;
      RECT 25.975 5.585 26.265 5.875 ;
      RECT 12.870 5.875 13.130 7.820 ;
      RECT 16.150 5.875 16.410 7.820 ;
      RECT 25.990 5.875 26.250 7.820 ;
      RECT 9.575 6.185 9.865 6.475 ;
      RECT 11.215 6.185 11.505 6.475 ;
      RECT 14.495 6.185 14.785 6.475 ;
      RECT 19.415 6.185 19.705 6.475 ;
      RECT 22.695 6.185 22.985 6.475 ;
      RECT 24.335 6.185 24.625 6.475 ;
      RECT 9.590 6.475 9.850 7.820 ;
      RECT 19.430 6.475 19.690 7.820 ;
      RECT 22.710 6.475 22.970 7.820 ;
      RECT 1.515 6.785 1.805 7.075 ;
      RECT 4.655 6.785 4.945 7.075 ;
      RECT 6.295 6.785 6.585 7.075 ;
      RECT 27.615 6.785 27.905 7.075 ;
      RECT 29.255 6.785 29.545 7.075 ;
      RECT 1.580 7.075 1.740 10.845 ;
      RECT 6.310 7.075 6.570 7.820 ;
      RECT 29.270 7.075 29.530 7.820 ;
      RECT 5.170 8.010 5.330 10.845 ;
      RECT 7.550 8.010 7.710 10.845 ;
      RECT 8.450 8.010 8.610 10.845 ;
      RECT 10.830 8.010 10.990 10.245 ;
      RECT 11.730 8.010 11.890 10.845 ;
      RECT 14.110 8.010 14.270 9.645 ;
      RECT 15.010 8.010 15.170 10.845 ;
      RECT 17.390 8.010 17.550 9.645 ;
      RECT 18.290 8.010 18.450 10.845 ;
      RECT 20.670 8.010 20.830 10.245 ;
      RECT 21.570 8.010 21.730 10.845 ;
      RECT 23.950 8.010 24.110 10.245 ;
      RECT 24.850 8.010 25.010 10.845 ;
      RECT 27.230 8.010 27.390 9.645 ;
      RECT 28.130 8.010 28.290 10.845 ;
      RECT 30.510 8.010 30.670 10.845 ;
      RECT 2.715 9.645 3.005 9.935 ;
      RECT 14.045 9.645 14.335 9.935 ;
      RECT 17.325 9.645 17.615 9.935 ;
      RECT 27.165 9.645 27.455 9.935 ;
      RECT 2.115 10.245 2.405 10.535 ;
      RECT 10.765 10.245 11.055 10.535 ;
      RECT 20.605 10.245 20.895 10.535 ;
      RECT 23.885 10.245 24.175 10.535 ;
      RECT 1.515 10.845 1.805 11.135 ;
      RECT 5.105 10.845 5.395 11.135 ;
      RECT 7.485 10.845 7.775 11.135 ;
      RECT 8.385 10.845 8.675 11.135 ;
      RECT 11.665 10.845 11.955 11.135 ;
      RECT 14.945 10.845 15.235 11.135 ;
      RECT 18.225 10.845 18.515 11.135 ;
      RECT 21.505 10.845 21.795 11.135 ;
      RECT 24.785 10.845 25.075 11.135 ;
      RECT 28.065 10.845 28.355 11.135 ;
      RECT 30.445 10.845 30.735 11.135 ;
      RECT 0.310 11.990 31.585 12.350 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 30.885 1.820 ;
      RECT 0.910 2.120 30.885 2.420 ;
      RECT 0.910 2.720 30.885 3.020 ;
      RECT 0.910 5.580 30.885 5.880 ;
      RECT 0.910 6.180 30.885 6.480 ;
      RECT 0.910 6.780 30.885 7.080 ;
      RECT 1.370 9.640 30.885 9.940 ;
      RECT 1.370 10.240 30.885 10.540 ;
      RECT 1.370 10.840 30.885 11.140 ;
  END
END pair_p_l2p0_w6p0_f6
