# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pair_p_l0p5_w17p6_f4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_p_l0p5_w17p6_f4 0 0 ;
  SIZE 15.945 BY 19.460 ;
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
      RECT 0.670 0.310 15.635 0.670 ;
      RECT 0.310 0.670 0.670 18.790 ;
      RECT 15.275 0.670 15.635 18.790 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 3.465 1.525 3.755 1.815 ;
      RECT 4.345 1.525 4.635 1.815 ;
      RECT 5.245 1.525 5.535 1.815 ;
      RECT 7.025 1.525 7.315 1.815 ;
      RECT 8.805 1.525 9.095 1.815 ;
      RECT 10.585 1.525 10.875 1.815 ;
      RECT 12.365 1.525 12.655 1.815 ;
      RECT 13.245 1.525 13.535 1.815 ;
      RECT 1.580 1.815 1.740 10.185 ;
      RECT 3.530 1.815 3.690 8.050 ;
      RECT 4.410 1.815 4.570 8.050 ;
      RECT 5.310 1.815 5.470 8.050 ;
      RECT 7.090 1.815 7.250 8.050 ;
      RECT 8.870 1.815 9.030 8.050 ;
      RECT 10.650 1.815 10.810 8.050 ;
      RECT 12.430 1.815 12.590 8.050 ;
      RECT 13.310 1.815 13.470 8.050 ;
      RECT 2.115 2.125 2.405 2.415 ;
      RECT 7.905 2.125 8.195 2.415 ;
      RECT 9.685 2.125 9.975 2.415 ;
      RECT 2.180 2.415 2.340 17.045 ;
      RECT 7.970 2.415 8.130 8.050 ;
      RECT 9.750 2.415 9.910 8.050 ;
      RECT 2.715 2.725 3.005 3.015 ;
      RECT 6.125 2.725 6.415 3.015 ;
      RECT 11.465 2.725 11.755 3.015 ;
      RECT 2.780 3.015 2.940 16.445 ;
      RECT 6.190 3.015 6.350 8.050 ;
      RECT 11.530 3.015 11.690 8.050 ;
      RECT 3.920 8.240 4.180 10.185 ;
      RECT 5.700 8.240 5.960 8.985 ;
      RECT 7.480 8.240 7.740 9.585 ;
      RECT 9.260 8.240 9.520 9.585 ;
      RECT 11.040 8.240 11.300 8.985 ;
      RECT 12.820 8.240 13.080 10.185 ;
      RECT 5.685 8.985 5.975 9.275 ;
      RECT 8.355 8.985 8.645 9.275 ;
      RECT 10.135 8.985 10.425 9.275 ;
      RECT 11.025 8.985 11.315 9.275 ;
      RECT 8.370 9.275 8.630 11.220 ;
      RECT 10.150 9.275 10.410 11.220 ;
      RECT 6.575 9.585 6.865 9.875 ;
      RECT 7.465 9.585 7.755 9.875 ;
      RECT 9.245 9.585 9.535 9.875 ;
      RECT 11.915 9.585 12.205 9.875 ;
      RECT 6.590 9.875 6.850 11.220 ;
      RECT 11.930 9.875 12.190 11.220 ;
      RECT 1.515 10.185 1.805 10.475 ;
      RECT 3.905 10.185 4.195 10.475 ;
      RECT 4.795 10.185 5.085 10.475 ;
      RECT 12.805 10.185 13.095 10.475 ;
      RECT 13.695 10.185 13.985 10.475 ;
      RECT 1.580 10.475 1.740 17.645 ;
      RECT 4.810 10.475 5.070 11.220 ;
      RECT 13.710 10.475 13.970 11.220 ;
      RECT 4.420 11.410 4.580 17.645 ;
      RECT 5.300 11.410 5.460 17.645 ;
      RECT 6.200 11.410 6.360 17.645 ;
      RECT 7.080 11.410 7.240 17.045 ;
      RECT 7.980 11.410 8.140 17.645 ;
      RECT 8.860 11.410 9.020 16.445 ;
      RECT 9.760 11.410 9.920 17.645 ;
      RECT 10.640 11.410 10.800 16.445 ;
      RECT 11.540 11.410 11.700 17.645 ;
      RECT 12.420 11.410 12.580 17.045 ;
      RECT 13.320 11.410 13.480 17.645 ;
      RECT 14.200 11.410 14.360 17.645 ;
      RECT 2.715 16.445 3.005 16.735 ;
      RECT 8.795 16.445 9.085 16.735 ;
      RECT 10.575 16.445 10.865 16.735 ;
      RECT 2.115 17.045 2.405 17.335 ;
      RECT 7.015 17.045 7.305 17.335 ;
      RECT 12.355 17.045 12.645 17.335 ;
      RECT 1.515 17.645 1.805 17.935 ;
      RECT 4.355 17.645 4.645 17.935 ;
      RECT 5.235 17.645 5.525 17.935 ;
      RECT 6.135 17.645 6.425 17.935 ;
      RECT 7.915 17.645 8.205 17.935 ;
      RECT 9.695 17.645 9.985 17.935 ;
      RECT 11.475 17.645 11.765 17.935 ;
      RECT 13.255 17.645 13.545 17.935 ;
      RECT 14.135 17.645 14.425 17.935 ;
      RECT 0.310 18.790 15.635 19.150 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 14.575 1.820 ;
      RECT 0.910 2.120 14.575 2.420 ;
      RECT 0.910 2.720 14.575 3.020 ;
      RECT 0.910 8.980 14.575 9.280 ;
      RECT 0.910 9.580 14.575 9.880 ;
      RECT 0.910 10.180 14.575 10.480 ;
      RECT 1.370 16.440 14.575 16.740 ;
      RECT 1.370 17.040 14.575 17.340 ;
      RECT 1.370 17.640 14.575 17.940 ;
  END
END pair_p_l0p5_w17p6_f4
