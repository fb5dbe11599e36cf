# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pushpull_nw4p91l0p4_pw22p88l0p6f4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pushpull_nw4p91l0p4_pw22p88l0p6f4 0 0 ;
  SIZE 7.395 BY 24.000 ;
  SYMMETRY X Y ;
  PIN BN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.100 0.670 0.460 ;
    END
  END BN
  PIN BP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 12.790 0.670 13.150 ;
    END
  END BP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.910 0.910 2.210 ;
    END
  END DN
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 8.680 0.910 8.980 ;
    END
  END GN
  PIN SN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.310 0.910 1.610 ;
    END
  END SN
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 14.600 0.910 14.900 ;
    END
  END DP
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 22.180 0.910 22.480 ;
    END
  END GP
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 14.000 0.910 14.300 ;
    END
  END SP
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.100 3.945 0.460 ;
      RECT 0.310 0.460 0.670 9.830 ;
      RECT 3.585 0.460 3.945 9.830 ;
      RECT 1.665 1.315 1.955 1.605 ;
      RECT 1.730 1.605 1.890 7.750 ;
      RECT 2.445 1.915 2.735 2.205 ;
      RECT 2.510 2.205 2.670 7.750 ;
      RECT 2.070 7.940 2.330 8.685 ;
      RECT 2.055 8.685 2.345 8.975 ;
      RECT 0.310 9.830 3.945 10.190 ;
      RECT 0.670 12.790 7.085 13.150 ;
      RECT 0.310 13.150 0.670 23.330 ;
      RECT 6.725 13.150 7.085 23.330 ;
      RECT 1.665 14.005 1.955 14.295 ;
      RECT 3.625 14.005 3.915 14.295 ;
      RECT 5.585 14.005 5.875 14.295 ;
      RECT 1.730 14.295 1.890 21.250 ;
      RECT 3.690 14.295 3.850 21.250 ;
      RECT 5.650 14.295 5.810 21.250 ;
      RECT 2.645 14.605 2.935 14.895 ;
      RECT 4.605 14.605 4.895 14.895 ;
      RECT 2.710 14.895 2.870 21.250 ;
      RECT 4.670 14.895 4.830 21.250 ;
      RECT 2.170 21.440 2.430 22.185 ;
      RECT 3.150 21.440 3.410 22.185 ;
      RECT 4.130 21.440 4.390 22.185 ;
      RECT 5.110 21.440 5.370 22.185 ;
      RECT 2.155 22.185 2.445 22.475 ;
      RECT 3.135 22.185 3.425 22.475 ;
      RECT 4.115 22.185 4.405 22.475 ;
      RECT 5.095 22.185 5.385 22.475 ;
      RECT 0.310 23.330 7.085 23.690 ;
    LAYER Metal2 ;
      RECT 0.910 1.310 2.885 1.610 ;
      RECT 0.910 1.910 2.885 2.210 ;
      RECT 0.910 8.680 2.885 8.980 ;
      RECT 0.910 14.000 6.025 14.300 ;
      RECT 0.910 14.600 6.025 14.900 ;
      RECT 0.910 22.180 6.025 22.480 ;
  END
END pushpull_nw4p91l0p4_pw22p88l0p6f4
