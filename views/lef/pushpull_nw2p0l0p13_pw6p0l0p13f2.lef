# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pushpull_nw2p0l0p13_pw6p0l0p13f2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pushpull_nw2p0l0p13_pw6p0l0p13f2 0 0 ;
  SIZE 4.495 BY 18.370 ;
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
        RECT 0.310 9.880 0.670 10.240 ;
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
        RECT 0.310 5.770 0.910 6.070 ;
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
        RECT 0.310 11.690 0.910 11.990 ;
    END
  END DP
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 16.550 0.910 16.850 ;
    END
  END GP
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 11.090 0.910 11.390 ;
    END
  END SP
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.100 3.675 0.460 ;
      RECT 0.310 0.460 0.670 6.920 ;
      RECT 3.315 0.460 3.675 6.920 ;
      RECT 1.665 1.315 1.955 1.605 ;
      RECT 1.730 1.605 1.890 4.840 ;
      RECT 2.175 1.915 2.465 2.205 ;
      RECT 2.240 2.205 2.400 4.840 ;
      RECT 1.935 5.030 2.195 5.775 ;
      RECT 1.920 5.775 2.210 6.065 ;
      RECT 0.310 6.920 3.675 7.280 ;
      RECT 0.670 9.880 4.185 10.240 ;
      RECT 0.310 10.240 0.670 17.700 ;
      RECT 3.825 10.240 4.185 17.700 ;
      RECT 1.665 11.095 1.955 11.385 ;
      RECT 2.685 11.095 2.975 11.385 ;
      RECT 1.730 11.385 1.890 15.620 ;
      RECT 2.750 11.385 2.910 15.620 ;
      RECT 2.175 11.695 2.465 11.985 ;
      RECT 2.240 11.985 2.400 15.620 ;
      RECT 1.935 15.810 2.195 16.555 ;
      RECT 2.445 15.810 2.705 16.555 ;
      RECT 1.920 16.555 2.210 16.845 ;
      RECT 2.430 16.555 2.720 16.845 ;
      RECT 0.310 17.700 4.185 18.060 ;
    LAYER Metal2 ;
      RECT 0.910 1.310 2.615 1.610 ;
      RECT 0.910 1.910 2.615 2.210 ;
      RECT 0.910 5.770 2.615 6.070 ;
      RECT 0.910 11.090 3.125 11.390 ;
      RECT 0.910 11.690 3.125 11.990 ;
      RECT 0.910 16.550 3.125 16.850 ;
  END
END pushpull_nw2p0l0p13_pw6p0l0p13f2
