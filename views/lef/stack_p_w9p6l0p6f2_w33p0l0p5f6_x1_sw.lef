# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw 0 0 ;
  SIZE 9.645 BY 23.880 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 0.310 1.560 0.670 ;
    END
  END B
  PIN BU1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 12.890 1.560 13.250 ;
    END
  END BU1
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 14.100 0.600 14.400 ;
    END
  END D1
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.520 0.600 1.820 ;
    END
  END M1
  PIN GU
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 22.060 0.600 22.360 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 8.780 0.600 9.080 ;
    END
  END GL
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 2.120 0.600 2.420 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 1.560 0.310 6.015 0.670 ;
      RECT 1.200 0.670 1.560 9.930 ;
      RECT 5.655 0.670 6.015 9.930 ;
      RECT 0.455 1.525 0.745 1.815 ;
      RECT 3.535 1.525 3.825 1.815 ;
      RECT 0.520 1.815 0.680 14.705 ;
      RECT 3.600 1.815 3.760 7.850 ;
      RECT 2.555 2.125 2.845 2.415 ;
      RECT 4.515 2.125 4.805 2.415 ;
      RECT 2.620 2.415 2.780 7.850 ;
      RECT 4.580 2.415 4.740 7.850 ;
      RECT 3.060 8.040 3.320 8.785 ;
      RECT 4.040 8.040 4.300 8.785 ;
      RECT 3.045 8.785 3.335 9.075 ;
      RECT 4.025 8.785 4.315 9.075 ;
      RECT 1.200 9.930 6.015 10.290 ;
      RECT 1.560 12.890 9.335 13.250 ;
      RECT 1.200 13.250 1.560 23.210 ;
      RECT 8.975 13.250 9.335 23.210 ;
      RECT 3.435 14.105 3.725 14.395 ;
      RECT 5.195 14.105 5.485 14.395 ;
      RECT 6.955 14.105 7.245 14.395 ;
      RECT 3.500 14.395 3.660 21.130 ;
      RECT 5.260 14.395 5.420 21.130 ;
      RECT 7.020 14.395 7.180 21.130 ;
      RECT 0.455 14.705 0.745 14.995 ;
      RECT 2.555 14.705 2.845 14.995 ;
      RECT 4.315 14.705 4.605 14.995 ;
      RECT 6.075 14.705 6.365 14.995 ;
      RECT 7.835 14.705 8.125 14.995 ;
      RECT 2.620 14.995 2.780 21.130 ;
      RECT 4.380 14.995 4.540 21.130 ;
      RECT 6.140 14.995 6.300 21.130 ;
      RECT 7.900 14.995 8.060 21.130 ;
      RECT 3.010 21.320 3.270 22.065 ;
      RECT 3.890 21.320 4.150 22.065 ;
      RECT 4.770 21.320 5.030 22.065 ;
      RECT 5.650 21.320 5.910 22.065 ;
      RECT 6.530 21.320 6.790 22.065 ;
      RECT 7.410 21.320 7.670 22.065 ;
      RECT 2.995 22.065 3.285 22.355 ;
      RECT 3.875 22.065 4.165 22.355 ;
      RECT 4.755 22.065 5.045 22.355 ;
      RECT 5.635 22.065 5.925 22.355 ;
      RECT 6.515 22.065 6.805 22.355 ;
      RECT 7.395 22.065 7.685 22.355 ;
      RECT 1.200 23.210 9.335 23.570 ;
    LAYER Metal2 ;
      RECT 0.600 1.520 4.955 1.820 ;
      RECT 0.600 2.120 4.955 2.420 ;
      RECT 0.600 8.780 4.955 9.080 ;
      RECT 0.600 14.100 8.275 14.400 ;
      RECT 0.600 14.700 8.275 15.000 ;
      RECT 0.455 14.705 0.600 14.995 ;
      RECT 0.600 22.060 8.275 22.360 ;
  END
END stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw
