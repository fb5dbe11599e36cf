# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pair_p_l0p5_w8p0_f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_p_l0p5_w8p0_f2 0 0 ;
  SIZE 12.385 BY 18.660 ;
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
        RECT 0.310 8.580 0.910 8.880 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 9.180 0.910 9.480 ;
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
        RECT 0.310 9.780 0.910 10.080 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 12.075 0.670 ;
      RECT 0.310 0.670 0.670 17.990 ;
      RECT 11.715 0.670 12.075 17.990 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 3.465 1.525 3.755 1.815 ;
      RECT 4.345 1.525 4.635 1.815 ;
      RECT 5.245 1.525 5.535 1.815 ;
      RECT 7.025 1.525 7.315 1.815 ;
      RECT 8.805 1.525 9.095 1.815 ;
      RECT 9.685 1.525 9.975 1.815 ;
      RECT 1.580 1.815 1.740 9.785 ;
      RECT 3.530 1.815 3.690 7.650 ;
      RECT 4.410 1.815 4.570 7.650 ;
      RECT 5.310 1.815 5.470 7.650 ;
      RECT 7.090 1.815 7.250 7.650 ;
      RECT 8.870 1.815 9.030 7.650 ;
      RECT 9.750 1.815 9.910 7.650 ;
      RECT 2.115 2.125 2.405 2.415 ;
      RECT 7.905 2.125 8.195 2.415 ;
      RECT 2.180 2.415 2.340 16.245 ;
      RECT 7.970 2.415 8.130 7.650 ;
      RECT 2.715 2.725 3.005 3.015 ;
      RECT 6.125 2.725 6.415 3.015 ;
      RECT 2.780 3.015 2.940 15.645 ;
      RECT 6.190 3.015 6.350 7.650 ;
      RECT 3.920 7.840 4.180 9.785 ;
      RECT 5.700 7.840 5.960 8.585 ;
      RECT 7.480 7.840 7.740 9.185 ;
      RECT 9.260 7.840 9.520 9.785 ;
      RECT 5.685 8.585 5.975 8.875 ;
      RECT 8.355 8.585 8.645 8.875 ;
      RECT 8.370 8.875 8.630 10.820 ;
      RECT 6.575 9.185 6.865 9.475 ;
      RECT 7.465 9.185 7.755 9.475 ;
      RECT 6.590 9.475 6.850 10.820 ;
      RECT 1.515 9.785 1.805 10.075 ;
      RECT 3.905 9.785 4.195 10.075 ;
      RECT 4.795 9.785 5.085 10.075 ;
      RECT 9.245 9.785 9.535 10.075 ;
      RECT 10.135 9.785 10.425 10.075 ;
      RECT 1.580 10.075 1.740 16.845 ;
      RECT 4.810 10.075 5.070 10.820 ;
      RECT 10.150 10.075 10.410 10.820 ;
      RECT 4.420 11.010 4.580 16.845 ;
      RECT 5.300 11.010 5.460 16.845 ;
      RECT 6.200 11.010 6.360 16.845 ;
      RECT 7.080 11.010 7.240 16.245 ;
      RECT 7.980 11.010 8.140 16.845 ;
      RECT 8.860 11.010 9.020 15.645 ;
      RECT 9.760 11.010 9.920 16.845 ;
      RECT 10.640 11.010 10.800 16.845 ;
      RECT 2.715 15.645 3.005 15.935 ;
      RECT 8.795 15.645 9.085 15.935 ;
      RECT 2.115 16.245 2.405 16.535 ;
      RECT 7.015 16.245 7.305 16.535 ;
      RECT 1.515 16.845 1.805 17.135 ;
      RECT 4.355 16.845 4.645 17.135 ;
      RECT 5.235 16.845 5.525 17.135 ;
      RECT 6.135 16.845 6.425 17.135 ;
      RECT 7.915 16.845 8.205 17.135 ;
      RECT 9.695 16.845 9.985 17.135 ;
      RECT 10.575 16.845 10.865 17.135 ;
      RECT 0.310 17.990 12.075 18.350 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 11.015 1.820 ;
      RECT 0.910 2.120 11.015 2.420 ;
      RECT 0.910 2.720 11.015 3.020 ;
      RECT 0.910 8.580 11.015 8.880 ;
      RECT 0.910 9.180 11.015 9.480 ;
      RECT 0.910 9.780 11.015 10.080 ;
      RECT 1.370 15.640 11.015 15.940 ;
      RECT 1.370 16.240 11.015 16.540 ;
      RECT 1.370 16.840 11.015 17.140 ;
  END
END pair_p_l0p5_w8p0_f2
