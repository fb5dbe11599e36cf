# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_p_l1p0_w2p0_r1x3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_p_l1p0_w2p0_r1x3 0 0 ;
  SIZE 17.455 BY 9.000 ;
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
        RECT 0.310 6.580 0.910 6.880 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.120 0.910 2.420 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 7.180 0.910 7.480 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 17.145 0.670 ;
      RECT 0.310 0.670 0.670 8.330 ;
      RECT 16.785 0.670 17.145 8.690 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 2.865 1.525 3.155 1.815 ;
      RECT 4.245 1.525 4.535 1.815 ;
      RECT 5.145 1.525 5.435 1.815 ;
      RECT 7.425 1.525 7.715 1.815 ;
      RECT 9.705 1.525 9.995 1.815 ;
      RECT 11.985 1.525 12.275 1.815 ;
      RECT 14.265 1.525 14.555 1.815 ;
      RECT 15.645 1.525 15.935 1.815 ;
      RECT 1.580 1.815 1.740 7.185 ;
      RECT 2.930 1.815 3.090 5.650 ;
      RECT 4.310 1.815 4.470 5.650 ;
      RECT 5.210 1.815 5.370 5.650 ;
      RECT 7.490 1.815 7.650 5.650 ;
      RECT 9.770 1.815 9.930 5.650 ;
      RECT 12.050 1.815 12.210 5.650 ;
      RECT 14.330 1.815 14.490 5.650 ;
      RECT 15.710 1.815 15.870 5.650 ;
      RECT 6.525 2.125 6.815 2.415 ;
      RECT 11.085 2.125 11.375 2.415 ;
      RECT 13.365 2.125 13.655 2.415 ;
      RECT 6.590 2.415 6.750 5.650 ;
      RECT 11.150 2.415 11.310 5.650 ;
      RECT 13.430 2.415 13.590 5.650 ;
      RECT 2.115 2.725 2.405 3.015 ;
      RECT 8.805 2.725 9.095 3.015 ;
      RECT 2.180 3.015 2.340 6.585 ;
      RECT 8.870 3.015 9.030 5.650 ;
      RECT 3.570 5.840 3.830 7.185 ;
      RECT 5.850 5.840 6.110 6.585 ;
      RECT 8.130 5.840 8.390 6.585 ;
      RECT 10.410 5.840 10.670 6.585 ;
      RECT 12.690 5.840 12.950 6.585 ;
      RECT 14.970 5.840 15.230 7.185 ;
      RECT 2.115 6.585 2.405 6.875 ;
      RECT 5.835 6.585 6.125 6.875 ;
      RECT 8.115 6.585 8.405 6.875 ;
      RECT 10.395 6.585 10.685 6.875 ;
      RECT 12.675 6.585 12.965 6.875 ;
      RECT 1.515 7.185 1.805 7.475 ;
      RECT 3.555 7.185 3.845 7.475 ;
      RECT 14.955 7.185 15.245 7.475 ;
      RECT 0.310 8.330 16.785 8.690 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 16.085 1.820 ;
      RECT 0.910 2.120 16.085 2.420 ;
      RECT 1.370 2.720 16.085 3.020 ;
      RECT 0.910 6.580 16.085 6.880 ;
      RECT 0.910 7.180 16.085 7.480 ;
  END
END mirror_p_l1p0_w2p0_r1x3
