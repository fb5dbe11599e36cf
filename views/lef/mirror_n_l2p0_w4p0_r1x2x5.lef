# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_n_l2p0_w4p0_r1x2x5
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_l2p0_w4p0_r1x2x5 0 0 ;
  SIZE 36.155 BY 11.180 ;
  SYMMETRY X Y ;
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 0.100 0.460 0.460 ;
    END
  END B
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 8.970 0.700 9.270 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 2.510 0.700 2.810 ;
    END
  END OUT1
  PIN OUT2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.910 0.700 2.210 ;
    END
  END OUT2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 9.570 0.700 9.870 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 36.055 0.460 ;
      RECT 0.100 0.460 0.460 10.720 ;
      RECT 35.695 0.460 36.055 11.080 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 2.655 1.315 2.945 1.605 ;
      RECT 5.035 1.315 5.325 1.605 ;
      RECT 5.935 1.315 6.225 1.605 ;
      RECT 9.215 1.315 9.505 1.605 ;
      RECT 12.495 1.315 12.785 1.605 ;
      RECT 15.775 1.315 16.065 1.605 ;
      RECT 19.055 1.315 19.345 1.605 ;
      RECT 22.335 1.315 22.625 1.605 ;
      RECT 25.615 1.315 25.905 1.605 ;
      RECT 28.895 1.315 29.185 1.605 ;
      RECT 32.175 1.315 32.465 1.605 ;
      RECT 34.555 1.315 34.845 1.605 ;
      RECT 1.370 1.605 1.530 9.575 ;
      RECT 2.720 1.605 2.880 8.040 ;
      RECT 5.100 1.605 5.260 8.040 ;
      RECT 6.000 1.605 6.160 8.040 ;
      RECT 9.280 1.605 9.440 8.040 ;
      RECT 12.560 1.605 12.720 8.040 ;
      RECT 15.840 1.605 16.000 8.040 ;
      RECT 19.120 1.605 19.280 8.040 ;
      RECT 22.400 1.605 22.560 8.040 ;
      RECT 25.680 1.605 25.840 8.040 ;
      RECT 28.960 1.605 29.120 8.040 ;
      RECT 32.240 1.605 32.400 8.040 ;
      RECT 34.620 1.605 34.780 8.040 ;
      RECT 8.315 1.915 8.605 2.205 ;
      RECT 14.875 1.915 15.165 2.205 ;
      RECT 21.435 1.915 21.725 2.205 ;
      RECT 24.715 1.915 25.005 2.205 ;
      RECT 31.275 1.915 31.565 2.205 ;
      RECT 8.380 2.205 8.540 8.040 ;
      RECT 14.940 2.205 15.100 8.040 ;
      RECT 21.500 2.205 21.660 8.040 ;
      RECT 24.780 2.205 24.940 8.040 ;
      RECT 31.340 2.205 31.500 8.040 ;
      RECT 11.595 2.515 11.885 2.805 ;
      RECT 27.995 2.515 28.285 2.805 ;
      RECT 11.660 2.805 11.820 8.040 ;
      RECT 28.060 2.805 28.220 8.040 ;
      RECT 1.905 3.115 2.195 3.405 ;
      RECT 18.155 3.115 18.445 3.405 ;
      RECT 1.970 3.405 2.130 8.975 ;
      RECT 18.220 3.405 18.380 8.040 ;
      RECT 3.860 8.230 4.120 9.575 ;
      RECT 7.140 8.230 7.400 8.975 ;
      RECT 10.420 8.230 10.680 8.975 ;
      RECT 13.700 8.230 13.960 8.975 ;
      RECT 16.980 8.230 17.240 8.975 ;
      RECT 20.260 8.230 20.520 8.975 ;
      RECT 23.540 8.230 23.800 8.975 ;
      RECT 26.820 8.230 27.080 8.975 ;
      RECT 30.100 8.230 30.360 8.975 ;
      RECT 33.380 8.230 33.640 9.575 ;
      RECT 1.905 8.975 2.195 9.265 ;
      RECT 7.125 8.975 7.415 9.265 ;
      RECT 10.405 8.975 10.695 9.265 ;
      RECT 13.685 8.975 13.975 9.265 ;
      RECT 16.965 8.975 17.255 9.265 ;
      RECT 20.245 8.975 20.535 9.265 ;
      RECT 23.525 8.975 23.815 9.265 ;
      RECT 26.805 8.975 27.095 9.265 ;
      RECT 30.085 8.975 30.375 9.265 ;
      RECT 1.305 9.575 1.595 9.865 ;
      RECT 3.845 9.575 4.135 9.865 ;
      RECT 33.365 9.575 33.655 9.865 ;
      RECT 0.100 10.720 35.695 11.080 ;
    LAYER Metal2 ;
      RECT 1.160 1.310 34.995 1.610 ;
      RECT 0.700 1.910 34.995 2.210 ;
      RECT 0.700 2.510 34.995 2.810 ;
      RECT 1.160 3.110 34.995 3.410 ;
      RECT 0.700 8.970 34.995 9.270 ;
      RECT 0.700 9.570 34.995 9.870 ;
  END
END mirror_n_l2p0_w4p0_r1x2x5
