# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO stack_p_w3p0l0p5_w3p0l0p5_x1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN stack_p_w3p0l0p5_w3p0l0p5_x1 0 0 ;
  SIZE 5.845 BY 14.860 ;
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
        RECT 0.310 13.040 0.910 13.340 ;
    END
  END D1
  PIN M1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 1.520 0.910 1.820 ;
    END
  END M1
  PIN GU
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 7.580 0.910 7.880 ;
    END
  END GU
  PIN GL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 6.980 0.910 7.280 ;
    END
  END GL
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.310 2.120 0.910 2.420 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.670 0.310 5.535 0.670 ;
      RECT 0.310 0.670 0.670 14.190 ;
      RECT 5.175 0.670 5.535 14.190 ;
      RECT 1.515 1.525 1.805 1.815 ;
      RECT 3.145 1.525 3.435 1.815 ;
      RECT 1.580 1.815 1.740 12.445 ;
      RECT 3.210 1.815 3.370 6.050 ;
      RECT 2.265 2.125 2.555 2.415 ;
      RECT 2.330 2.415 2.490 6.050 ;
      RECT 2.720 6.240 2.980 6.985 ;
      RECT 2.705 6.985 2.995 7.275 ;
      RECT 3.595 7.585 3.885 7.875 ;
      RECT 3.610 7.875 3.870 8.620 ;
      RECT 3.220 8.810 3.380 12.445 ;
      RECT 4.100 8.810 4.260 13.045 ;
      RECT 1.515 12.445 1.805 12.735 ;
      RECT 3.155 12.445 3.445 12.735 ;
      RECT 4.035 13.045 4.325 13.335 ;
      RECT 0.310 14.190 5.535 14.550 ;
    LAYER Metal2 ;
      RECT 0.910 1.520 4.475 1.820 ;
      RECT 0.910 2.120 4.475 2.420 ;
      RECT 0.910 6.980 4.475 7.280 ;
      RECT 0.910 7.580 4.475 7.880 ;
      RECT 1.370 12.440 4.475 12.740 ;
      RECT 0.910 13.040 4.475 13.340 ;
  END
END stack_p_w3p0l0p5_w3p0l0p5_x1
