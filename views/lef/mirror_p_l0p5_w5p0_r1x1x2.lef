# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_p_l0p5_w5p0_r1x1x2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_p_l0p5_w5p0_r1x1x2 0 0 ;
  SIZE 14.455 BY 12.600 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.310 0.670 0.670 ;
    END
  END B
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 10.180 0.910 10.480 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.720 0.910 3.020 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.120 0.910 2.420 ;
    END
  END OUT2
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
      RECT 0.670 0.310 14.145 0.670 ;
      RECT 0.310 0.670 0.670 11.930 ;
      RECT 13.785 0.670 14.145 12.290 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 2.865 1.525 3.155 1.815 ;
      RECT 3.745 1.525 4.035 1.815 ;
      RECT 4.645 1.525 4.935 1.815 ;
      RECT 6.425 1.525 6.715 1.815 ;
      RECT 8.205 1.525 8.495 1.815 ;
      RECT 9.985 1.525 10.275 1.815 ;
      RECT 11.765 1.525 12.055 1.815 ;
      RECT 12.645 1.525 12.935 1.815 ;
      RECT 1.580 1.815 1.740 10.785 ;
      RECT 2.930 1.815 3.090 9.250 ;
      RECT 3.810 1.815 3.970 9.250 ;
      RECT 4.710 1.815 4.870 9.250 ;
      RECT 6.490 1.815 6.650 9.250 ;
      RECT 8.270 1.815 8.430 9.250 ;
      RECT 10.050 1.815 10.210 9.250 ;
      RECT 11.830 1.815 11.990 9.250 ;
      RECT 12.710 1.815 12.870 9.250 ;
      RECT 5.525 2.125 5.815 2.415 ;
      RECT 10.865 2.125 11.155 2.415 ;
      RECT 5.590 2.415 5.750 9.250 ;
      RECT 10.930 2.415 11.090 9.250 ;
      RECT 9.085 2.725 9.375 3.015 ;
      RECT 9.150 3.015 9.310 9.250 ;
      RECT 2.115 3.325 2.405 3.615 ;
      RECT 7.305 3.325 7.595 3.615 ;
      RECT 2.180 3.615 2.340 10.185 ;
      RECT 7.370 3.615 7.530 9.250 ;
      RECT 3.320 9.440 3.580 10.785 ;
      RECT 5.100 9.440 5.360 10.185 ;
      RECT 6.880 9.440 7.140 10.185 ;
      RECT 8.660 9.440 8.920 10.185 ;
      RECT 10.440 9.440 10.700 10.185 ;
      RECT 12.220 9.440 12.480 10.785 ;
      RECT 2.115 10.185 2.405 10.475 ;
      RECT 5.085 10.185 5.375 10.475 ;
      RECT 6.865 10.185 7.155 10.475 ;
      RECT 8.645 10.185 8.935 10.475 ;
      RECT 10.425 10.185 10.715 10.475 ;
      RECT 1.515 10.785 1.805 11.075 ;
      RECT 3.305 10.785 3.595 11.075 ;
      RECT 12.205 10.785 12.495 11.075 ;
      RECT 0.310 11.930 13.785 12.290 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 13.085 1.820 ;
      RECT 0.910 2.120 13.085 2.420 ;
      RECT 0.910 2.720 13.085 3.020 ;
      RECT 1.370 3.320 13.085 3.620 ;
      RECT 0.910 10.180 13.085 10.480 ;
      RECT 0.910 10.780 13.085 11.080 ;
  END
END mirror_p_l0p5_w5p0_r1x1x2
