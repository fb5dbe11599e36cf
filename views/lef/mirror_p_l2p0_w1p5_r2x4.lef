# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_p_l2p0_w1p5_r2x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_p_l2p0_w1p5_r2x4 0 0 ;
  SIZE 30.015 BY 8.500 ;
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
        RECT 0.310 6.080 0.910 6.380 ;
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
        RECT 0.310 6.680 0.910 6.980 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 29.705 0.670 ;
      RECT 0.310 0.670 0.670 7.830 ;
      RECT 29.345 0.670 29.705 8.190 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 2.865 1.525 3.155 1.815 ;
      RECT 5.245 1.525 5.535 1.815 ;
      RECT 6.145 1.525 6.435 1.815 ;
      RECT 9.425 1.525 9.715 1.815 ;
      RECT 12.705 1.525 12.995 1.815 ;
      RECT 15.985 1.525 16.275 1.815 ;
      RECT 19.265 1.525 19.555 1.815 ;
      RECT 22.545 1.525 22.835 1.815 ;
      RECT 25.825 1.525 26.115 1.815 ;
      RECT 28.205 1.525 28.495 1.815 ;
      RECT 1.580 1.815 1.740 6.685 ;
      RECT 2.930 1.815 3.090 5.150 ;
      RECT 5.310 1.815 5.470 5.150 ;
      RECT 6.210 1.815 6.370 5.150 ;
      RECT 9.490 1.815 9.650 5.150 ;
      RECT 12.770 1.815 12.930 5.150 ;
      RECT 16.050 1.815 16.210 5.150 ;
      RECT 19.330 1.815 19.490 5.150 ;
      RECT 22.610 1.815 22.770 5.150 ;
      RECT 25.890 1.815 26.050 5.150 ;
      RECT 28.270 1.815 28.430 5.150 ;
      RECT 8.525 2.125 8.815 2.415 ;
      RECT 15.085 2.125 15.375 2.415 ;
      RECT 18.365 2.125 18.655 2.415 ;
      RECT 24.925 2.125 25.215 2.415 ;
      RECT 8.590 2.415 8.750 5.150 ;
      RECT 15.150 2.415 15.310 5.150 ;
      RECT 18.430 2.415 18.590 5.150 ;
      RECT 24.990 2.415 25.150 5.150 ;
      RECT 2.115 2.725 2.405 3.015 ;
      RECT 11.805 2.725 12.095 3.015 ;
      RECT 21.645 2.725 21.935 3.015 ;
      RECT 2.180 3.015 2.340 6.085 ;
      RECT 11.870 3.015 12.030 5.150 ;
      RECT 21.710 3.015 21.870 5.150 ;
      RECT 4.070 5.340 4.330 6.685 ;
      RECT 7.350 5.340 7.610 6.085 ;
      RECT 10.630 5.340 10.890 6.085 ;
      RECT 13.910 5.340 14.170 6.085 ;
      RECT 17.190 5.340 17.450 6.085 ;
      RECT 20.470 5.340 20.730 6.085 ;
      RECT 23.750 5.340 24.010 6.085 ;
      RECT 27.030 5.340 27.290 6.685 ;
      RECT 2.115 6.085 2.405 6.375 ;
      RECT 7.335 6.085 7.625 6.375 ;
      RECT 10.615 6.085 10.905 6.375 ;
      RECT 13.895 6.085 14.185 6.375 ;
      RECT 17.175 6.085 17.465 6.375 ;
      RECT 20.455 6.085 20.745 6.375 ;
      RECT 23.735 6.085 24.025 6.375 ;
      RECT 1.515 6.685 1.805 6.975 ;
      RECT 4.055 6.685 4.345 6.975 ;
      RECT 27.015 6.685 27.305 6.975 ;
      RECT 0.310 7.830 29.345 8.190 ;
    LAYER Metal2 ;
      RECT 1.370 1.520 28.645 1.820 ;
      RECT 0.910 2.120 28.645 2.420 ;
      RECT 1.370 2.720 28.645 3.020 ;
      RECT 0.910 6.080 28.645 6.380 ;
      RECT 0.910 6.680 28.645 6.980 ;
  END
END mirror_p_l2p0_w1p5_r2x4
