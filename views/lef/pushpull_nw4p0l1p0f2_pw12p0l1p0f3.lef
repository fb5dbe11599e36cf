# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO pushpull_nw4p0l1p0f2_pw12p0l1p0f3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pushpull_nw4p0l1p0f2_pw12p0l1p0f3 0 0 ;
  SIZE 7.615 BY 19.370 ;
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
        RECT 0.310 17.550 0.910 17.850 ;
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
      RECT 0.670 0.100 5.925 0.460 ;
      RECT 0.310 0.460 0.670 6.920 ;
      RECT 5.565 0.460 5.925 6.920 ;
      RECT 1.665 1.315 1.955 1.605 ;
      RECT 4.425 1.315 4.715 1.605 ;
      RECT 1.730 1.605 1.890 4.840 ;
      RECT 4.490 1.605 4.650 4.840 ;
      RECT 3.045 1.915 3.335 2.205 ;
      RECT 3.110 2.205 3.270 4.840 ;
      RECT 2.370 5.030 2.630 5.775 ;
      RECT 3.750 5.030 4.010 5.775 ;
      RECT 2.355 5.775 2.645 6.065 ;
      RECT 3.735 5.775 4.025 6.065 ;
      RECT 0.310 6.920 5.925 7.280 ;
      RECT 0.670 9.880 7.305 10.240 ;
      RECT 0.310 10.240 0.670 18.700 ;
      RECT 6.945 10.240 7.305 18.700 ;
      RECT 1.665 11.095 1.955 11.385 ;
      RECT 4.425 11.095 4.715 11.385 ;
      RECT 1.730 11.385 1.890 16.620 ;
      RECT 4.490 11.385 4.650 16.620 ;
      RECT 3.045 11.695 3.335 11.985 ;
      RECT 5.805 11.695 6.095 11.985 ;
      RECT 3.110 11.985 3.270 16.620 ;
      RECT 5.870 11.985 6.030 16.620 ;
      RECT 2.370 16.810 2.630 17.555 ;
      RECT 3.750 16.810 4.010 17.555 ;
      RECT 5.130 16.810 5.390 17.555 ;
      RECT 2.355 17.555 2.645 17.845 ;
      RECT 3.735 17.555 4.025 17.845 ;
      RECT 5.115 17.555 5.405 17.845 ;
      RECT 0.310 18.700 7.305 19.060 ;
    LAYER Metal2 ;
      RECT 0.910 1.310 4.865 1.610 ;
      RECT 0.910 1.910 4.865 2.210 ;
      RECT 0.910 5.770 4.865 6.070 ;
      RECT 0.910 11.090 6.245 11.390 ;
      RECT 0.910 11.690 6.245 11.990 ;
      RECT 0.910 17.550 6.245 17.850 ;
  END
END pushpull_nw4p0l1p0f2_pw12p0l1p0f3
