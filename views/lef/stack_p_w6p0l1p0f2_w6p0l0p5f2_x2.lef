# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_p_w6p0l1p0f2_w6p0l0p5f2_x2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_p_w6p0l1p0f2_w6p0l0p5f2_x2 0 0 ;
  SIZE 12.305 BY 16.660 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 0.670 0.670 ;
    END
  END B
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 14.240 0.910 14.540 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 14.840 0.910 15.140 ;
    END
  END D2
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.120 0.910 2.420 ;
    END
  END M1
  PIN M2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.520 0.910 1.820 ;
    END
  END M2
  PIN GU
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 8.180 0.910 8.480 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 7.580 0.910 7.880 ;
    END
  END GL
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.720 0.910 3.020 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 11.995 0.670 ;
      RECT 0.310 0.670 0.670 15.990 ;
      RECT 11.635 0.670 11.995 15.990 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 7.005 1.525 7.295 1.815 ;
      RECT 1.580 1.815 1.740 13.645 ;
      RECT 7.070 1.815 7.230 6.650 ;
      RECT 2.115 2.125 2.405 2.415 ;
      RECT 4.245 2.125 4.535 2.415 ;
      RECT 2.180 2.415 2.340 13.045 ;
      RECT 4.310 2.415 4.470 6.650 ;
      RECT 2.865 2.725 3.155 3.015 ;
      RECT 5.625 2.725 5.915 3.015 ;
      RECT 8.385 2.725 8.675 3.015 ;
      RECT 2.930 3.015 3.090 6.650 ;
      RECT 5.690 3.015 5.850 6.650 ;
      RECT 8.450 3.015 8.610 6.650 ;
      RECT 3.570 6.840 3.830 7.585 ;
      RECT 4.950 6.840 5.210 7.585 ;
      RECT 6.330 6.840 6.590 7.585 ;
      RECT 7.710 6.840 7.970 7.585 ;
      RECT 3.555 7.585 3.845 7.875 ;
      RECT 4.935 7.585 5.225 7.875 ;
      RECT 6.315 7.585 6.605 7.875 ;
      RECT 7.695 7.585 7.985 7.875 ;
      RECT 6.515 8.185 6.805 8.475 ;
      RECT 7.395 8.185 7.685 8.475 ;
      RECT 9.175 8.185 9.465 8.475 ;
      RECT 10.055 8.185 10.345 8.475 ;
      RECT 6.530 8.475 6.790 9.220 ;
      RECT 7.410 8.475 7.670 9.220 ;
      RECT 9.190 8.475 9.450 9.220 ;
      RECT 10.070 8.475 10.330 9.220 ;
      RECT 6.140 9.410 6.300 13.045 ;
      RECT 7.020 9.410 7.180 14.245 ;
      RECT 7.900 9.410 8.060 13.045 ;
      RECT 8.800 9.410 8.960 13.645 ;
      RECT 9.680 9.410 9.840 14.845 ;
      RECT 10.560 9.410 10.720 13.645 ;
      RECT 2.115 13.045 2.405 13.335 ;
      RECT 6.075 13.045 6.365 13.335 ;
      RECT 7.835 13.045 8.125 13.335 ;
      RECT 1.515 13.645 1.805 13.935 ;
      RECT 8.735 13.645 9.025 13.935 ;
      RECT 10.495 13.645 10.785 13.935 ;
      RECT 6.955 14.245 7.245 14.535 ;
      RECT 9.615 14.845 9.905 15.135 ;
      RECT 0.310 15.990 11.995 16.350 ;
    LAYER Metal2 ;
      RECT 0.910 1.520 10.935 1.820 ;
      RECT 0.910 2.120 10.935 2.420 ;
      RECT 0.910 2.720 10.935 3.020 ;
      RECT 0.910 7.580 10.935 7.880 ;
      RECT 0.910 8.180 10.935 8.480 ;
      RECT 1.370 13.040 10.935 13.340 ;
      RECT 1.370 13.640 10.935 13.940 ;
      RECT 0.910 14.240 10.935 14.540 ;
      RECT 0.910 14.840 10.935 15.140 ;
  END
END stack_p_w6p0l1p0f2_w6p0l0p5f2_x2
