# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pair_p_l1p0_w17p6_f4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_p_l1p0_w17p6_f4 0 0 ;
  SIZE 19.195 BY 19.460 ;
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
        RECT 0.310 8.980 0.910 9.280 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 9.580 0.910 9.880 ;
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
        RECT 0.310 10.180 0.910 10.480 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 18.885 0.670 ;
      RECT 0.310 0.670 0.670 18.790 ;
      RECT 18.525 0.670 18.885 19.150 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 3.465 1.525 3.755 1.815 ;
      RECT 4.845 1.525 5.135 1.815 ;
      RECT 5.745 1.525 6.035 1.815 ;
      RECT 8.025 1.525 8.315 1.815 ;
      RECT 10.305 1.525 10.595 1.815 ;
      RECT 12.585 1.525 12.875 1.815 ;
      RECT 14.865 1.525 15.155 1.815 ;
      RECT 16.245 1.525 16.535 1.815 ;
      RECT 1.580 1.815 1.740 10.185 ;
      RECT 3.530 1.815 3.690 8.050 ;
      RECT 4.910 1.815 5.070 8.050 ;
      RECT 5.810 1.815 5.970 8.050 ;
      RECT 8.090 1.815 8.250 8.050 ;
      RECT 10.370 1.815 10.530 8.050 ;
      RECT 12.650 1.815 12.810 8.050 ;
      RECT 14.930 1.815 15.090 8.050 ;
      RECT 16.310 1.815 16.470 8.050 ;
      RECT 2.115 2.125 2.405 2.415 ;
      RECT 9.405 2.125 9.695 2.415 ;
      RECT 11.685 2.125 11.975 2.415 ;
      RECT 2.180 2.415 2.340 17.045 ;
      RECT 9.470 2.415 9.630 8.050 ;
      RECT 11.750 2.415 11.910 8.050 ;
      RECT 2.715 2.725 3.005 3.015 ;
      RECT 7.125 2.725 7.415 3.015 ;
      RECT 13.965 2.725 14.255 3.015 ;
      RECT 2.780 3.015 2.940 16.445 ;
      RECT 7.190 3.015 7.350 8.050 ;
      RECT 14.030 3.015 14.190 8.050 ;
      RECT 4.170 8.240 4.430 10.185 ;
      RECT 6.450 8.240 6.710 8.985 ;
      RECT 8.730 8.240 8.990 9.585 ;
      RECT 11.010 8.240 11.270 9.585 ;
      RECT 13.290 8.240 13.550 8.985 ;
      RECT 15.570 8.240 15.830 10.185 ;
      RECT 6.435 8.985 6.725 9.275 ;
      RECT 9.855 8.985 10.145 9.275 ;
      RECT 12.135 8.985 12.425 9.275 ;
      RECT 13.275 8.985 13.565 9.275 ;
      RECT 9.870 9.275 10.130 11.220 ;
      RECT 12.150 9.275 12.410 11.220 ;
      RECT 7.575 9.585 7.865 9.875 ;
      RECT 8.715 9.585 9.005 9.875 ;
      RECT 10.995 9.585 11.285 9.875 ;
      RECT 14.415 9.585 14.705 9.875 ;
      RECT 7.590 9.875 7.850 11.220 ;
      RECT 14.430 9.875 14.690 11.220 ;
      RECT 1.515 10.185 1.805 10.475 ;
      RECT 4.155 10.185 4.445 10.475 ;
      RECT 5.295 10.185 5.585 10.475 ;
      RECT 15.555 10.185 15.845 10.475 ;
      RECT 16.695 10.185 16.985 10.475 ;
      RECT 1.580 10.475 1.740 17.645 ;
      RECT 5.310 10.475 5.570 11.220 ;
      RECT 16.710 10.475 16.970 11.220 ;
      RECT 4.670 11.410 4.830 17.645 ;
      RECT 6.050 11.410 6.210 17.645 ;
      RECT 6.950 11.410 7.110 17.645 ;
      RECT 8.330 11.410 8.490 17.045 ;
      RECT 9.230 11.410 9.390 17.645 ;
      RECT 10.610 11.410 10.770 16.445 ;
      RECT 11.510 11.410 11.670 17.645 ;
      RECT 12.890 11.410 13.050 16.445 ;
      RECT 13.790 11.410 13.950 17.645 ;
      RECT 15.170 11.410 15.330 17.045 ;
      RECT 16.070 11.410 16.230 17.645 ;
      RECT 17.450 11.410 17.610 17.645 ;
      RECT 2.715 16.445 3.005 16.735 ;
      RECT 10.545 16.445 10.835 16.735 ;
      RECT 12.825 16.445 13.115 16.735 ;
      RECT 2.115 17.045 2.405 17.335 ;
      RECT 8.265 17.045 8.555 17.335 ;
      RECT 15.105 17.045 15.395 17.335 ;
      RECT 1.515 17.645 1.805 17.935 ;
      RECT 4.605 17.645 4.895 17.935 ;
      RECT 5.985 17.645 6.275 17.935 ;
      RECT 6.885 17.645 7.175 17.935 ;
      RECT 9.165 17.645 9.455 17.935 ;
      RECT 11.445 17.645 11.735 17.935 ;
      RECT 13.725 17.645 14.015 17.935 ;
      RECT 16.005 17.645 16.295 17.935 ;
      RECT 17.385 17.645 17.675 17.935 ;
      RECT 0.310 18.790 18.525 19.150 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 17.825 1.820 ;
      RECT 0.910 2.120 17.825 2.420 ;
      RECT 0.910 2.720 17.825 3.020 ;
      RECT 0.910 8.980 17.825 9.280 ;
      RECT 0.910 9.580 17.825 9.880 ;
      RECT 0.910 10.180 17.825 10.480 ;
      RECT 1.370 16.440 17.825 16.740 ;
      RECT 1.370 17.040 17.825 17.340 ;
      RECT 1.370 17.640 17.825 17.940 ;
  END
END pair_p_l1p0_w17p6_f4
