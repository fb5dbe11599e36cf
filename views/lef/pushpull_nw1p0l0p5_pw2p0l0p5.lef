# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pushpull_nw1p0l0p5_pw2p0l0p5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pushpull_nw1p0l0p5_pw2p0l0p5 0 0 ;
  SIZE 4.355 BY 16.370 ;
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
        RECT 0.310 8.880 0.670 9.240 ;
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
        RECT 0.310 4.770 0.910 5.070 ;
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
        RECT 0.310 10.690 0.910 10.990 ;
    END
  END DP
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 14.550 0.910 14.850 ;
    END
  END GP
  PIN SP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 10.090 0.910 10.390 ;
    END
  END SP
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.100 4.045 0.460 ;
      RECT 0.310 0.460 0.670 5.920 ;
      RECT 3.685 0.460 4.045 5.920 ;
      RECT 1.665 1.315 1.955 1.605 ;
      RECT 1.730 1.605 1.890 3.840 ;
      RECT 2.545 1.915 2.835 2.205 ;
      RECT 2.610 2.205 2.770 3.840 ;
      RECT 2.120 4.030 2.380 4.775 ;
      RECT 2.105 4.775 2.395 5.065 ;
      RECT 0.310 5.920 4.045 6.280 ;
      RECT 0.670 8.880 4.045 9.240 ;
      RECT 0.310 9.240 0.670 15.700 ;
      RECT 3.685 9.240 4.045 15.700 ;
      RECT 1.665 10.095 1.955 10.385 ;
      RECT 1.730 10.385 1.890 13.620 ;
      RECT 2.545 10.695 2.835 10.985 ;
      RECT 2.610 10.985 2.770 13.620 ;
      RECT 2.120 13.810 2.380 14.555 ;
      RECT 2.105 14.555 2.395 14.845 ;
      RECT 0.310 15.700 4.045 16.060 ;
    LAYER Metal2 ;
      RECT 0.910 1.310 2.985 1.610 ;
      RECT 0.910 1.910 2.985 2.210 ;
      RECT 0.910 4.770 2.985 5.070 ;
      RECT 0.910 10.090 2.985 10.390 ;
      RECT 0.910 10.690 2.985 10.990 ;
      RECT 0.910 14.550 2.985 14.850 ;
  END
END pushpull_nw1p0l0p5_pw2p0l0p5
