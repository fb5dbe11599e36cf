# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_n_l2p0_w8p0_r2x2x2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_l2p0_w8p0_r2x2x2 0 0 ;
  SIZE 29.595 BY 15.180 ;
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
        RECT 0.100 12.970 0.700 13.270 ;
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
        RECT 0.100 13.570 0.700 13.870 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 29.495 0.460 ;
      RECT 0.100 0.460 0.460 14.720 ;
      RECT 29.135 0.460 29.495 15.080 ;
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
      RECT 27.995 1.315 28.285 1.605 ;
      RECT 1.370 1.605 1.530 13.575 ;
      RECT 2.720 1.605 2.880 12.040 ;
      RECT 5.100 1.605 5.260 12.040 ;
      RECT 6.000 1.605 6.160 12.040 ;
      RECT 9.280 1.605 9.440 12.040 ;
      RECT 12.560 1.605 12.720 12.040 ;
      RECT 15.840 1.605 16.000 12.040 ;
      RECT 19.120 1.605 19.280 12.040 ;
      RECT 22.400 1.605 22.560 12.040 ;
      RECT 25.680 1.605 25.840 12.040 ;
      RECT 28.060 1.605 28.220 12.040 ;
      RECT 14.875 1.915 15.165 2.205 ;
      RECT 24.715 1.915 25.005 2.205 ;
      RECT 14.940 2.205 15.100 12.040 ;
      RECT 24.780 2.205 24.940 12.040 ;
      RECT 11.595 2.515 11.885 2.805 ;
      RECT 21.435 2.515 21.725 2.805 ;
      RECT 11.660 2.805 11.820 12.040 ;
      RECT 21.500 2.805 21.660 12.040 ;
      RECT 1.905 3.115 2.195 3.405 ;
      RECT 8.315 3.115 8.605 3.405 ;
      RECT 18.155 3.115 18.445 3.405 ;
      RECT 1.970 3.405 2.130 12.975 ;
      RECT 8.380 3.405 8.540 12.040 ;
      RECT 18.220 3.405 18.380 12.040 ;
      RECT 3.860 12.230 4.120 13.575 ;
      RECT 7.140 12.230 7.400 12.975 ;
      RECT 10.420 12.230 10.680 12.975 ;
      RECT 13.700 12.230 13.960 12.975 ;
      RECT 16.980 12.230 17.240 12.975 ;
      RECT 20.260 12.230 20.520 12.975 ;
      RECT 23.540 12.230 23.800 12.975 ;
      RECT 26.820 12.230 27.080 13.575 ;
      RECT 1.905 12.975 2.195 13.265 ;
      RECT 7.125 12.975 7.415 13.265 ;
      RECT 10.405 12.975 10.695 13.265 ;
      RECT 13.685 12.975 13.975 13.265 ;
      RECT 16.965 12.975 17.255 13.265 ;
      RECT 20.245 12.975 20.535 13.265 ;
      RECT 23.525 12.975 23.815 13.265 ;
      RECT 1.305 13.575 1.595 13.865 ;
      RECT 3.845 13.575 4.135 13.865 ;
      RECT 26.805 13.575 27.095 13.865 ;
      RECT 0.100 14.720 29.135 15.080 ;
    LAYER Metal2 ;
      RECT 1.160 1.310 28.435 1.610 ;
      RECT 0.700 1.910 28.435 2.210 ;
      RECT 0.700 2.510 28.435 2.810 ;
      RECT 1.160 3.110 28.435 3.410 ;
      RECT 0.700 12.970 28.435 13.270 ;
      RECT 0.700 13.570 28.435 13.870 ;
  END
END mirror_n_l2p0_w8p0_r2x2x2
