# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_p_l1p5_w8p6_r4x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_p_l1p5_w8p6_r4x4 0 0 ;
  SIZE 31.575 BY 15.600 ;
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
        RECT 0.310 13.180 0.910 13.480 ;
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
        RECT 0.310 13.780 0.910 14.080 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 31.265 0.670 ;
      RECT 0.310 0.670 0.670 14.930 ;
      RECT 30.905 0.670 31.265 15.290 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 2.865 1.525 3.155 1.815 ;
      RECT 4.745 1.525 5.035 1.815 ;
      RECT 5.645 1.525 5.935 1.815 ;
      RECT 8.425 1.525 8.715 1.815 ;
      RECT 11.205 1.525 11.495 1.815 ;
      RECT 13.985 1.525 14.275 1.815 ;
      RECT 16.765 1.525 17.055 1.815 ;
      RECT 19.545 1.525 19.835 1.815 ;
      RECT 22.325 1.525 22.615 1.815 ;
      RECT 25.105 1.525 25.395 1.815 ;
      RECT 27.885 1.525 28.175 1.815 ;
      RECT 29.765 1.525 30.055 1.815 ;
      RECT 1.580 1.815 1.740 13.785 ;
      RECT 2.930 1.815 3.090 12.250 ;
      RECT 4.810 1.815 4.970 12.250 ;
      RECT 5.710 1.815 5.870 12.250 ;
      RECT 8.490 1.815 8.650 12.250 ;
      RECT 11.270 1.815 11.430 12.250 ;
      RECT 14.050 1.815 14.210 12.250 ;
      RECT 16.830 1.815 16.990 12.250 ;
      RECT 19.610 1.815 19.770 12.250 ;
      RECT 22.390 1.815 22.550 12.250 ;
      RECT 25.170 1.815 25.330 12.250 ;
      RECT 27.950 1.815 28.110 12.250 ;
      RECT 29.830 1.815 29.990 12.250 ;
      RECT 10.305 2.125 10.595 2.415 ;
      RECT 15.865 2.125 16.155 2.415 ;
      RECT 21.425 2.125 21.715 2.415 ;
      RECT 26.985 2.125 27.275 2.415 ;
      RECT 10.370 2.415 10.530 12.250 ;
      RECT 15.930 2.415 16.090 12.250 ;
      RECT 21.490 2.415 21.650 12.250 ;
      RECT 27.050 2.415 27.210 12.250 ;
      RECT 2.115 2.725 2.405 3.015 ;
      RECT 7.525 2.725 7.815 3.015 ;
      RECT 13.085 2.725 13.375 3.015 ;
      RECT 18.645 2.725 18.935 3.015 ;
      RECT 24.205 2.725 24.495 3.015 ;
      RECT 2.180 3.015 2.340 13.185 ;
      RECT 7.590 3.015 7.750 12.250 ;
      RECT 13.150 3.015 13.310 12.250 ;
      RECT 18.710 3.015 18.870 12.250 ;
      RECT 24.270 3.015 24.430 12.250 ;
      RECT 3.820 12.440 4.080 13.785 ;
      RECT 6.600 12.440 6.860 13.185 ;
      RECT 9.380 12.440 9.640 13.185 ;
      RECT 12.160 12.440 12.420 13.185 ;
      RECT 14.940 12.440 15.200 13.185 ;
      RECT 17.720 12.440 17.980 13.185 ;
      RECT 20.500 12.440 20.760 13.185 ;
      RECT 23.280 12.440 23.540 13.185 ;
      RECT 26.060 12.440 26.320 13.185 ;
      RECT 28.840 12.440 29.100 13.785 ;
      RECT 2.115 13.185 2.405 13.475 ;
      RECT 6.585 13.185 6.875 13.475 ;
      RECT 9.365 13.185 9.655 13.475 ;
      RECT 12.145 13.185 12.435 13.475 ;
      RECT 14.925 13.185 15.215 13.475 ;
      RECT 17.705 13.185 17.995 13.475 ;
      RECT 20.485 13.185 20.775 13.475 ;
      RECT 23.265 13.185 23.555 13.475 ;
      RECT 26.045 13.185 26.335 13.475 ;
      RECT 1.515 13.785 1.805 14.075 ;
      RECT 3.805 13.785 4.095 14.075 ;
      RECT 28.825 13.785 29.115 14.075 ;
      RECT 0.310 14.930 30.905 15.290 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 30.205 1.820 ;
      RECT 0.910 2.120 30.205 2.420 ;
      RECT 1.370 2.720 30.205 3.020 ;
      RECT 0.910 13.180 30.205 13.480 ;
      RECT 0.910 13.780 30.205 14.080 ;
  END
END mirror_p_l1p5_w8p6_r4x4
