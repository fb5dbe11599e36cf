# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_n_l1p0_w2p0_r1x4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_l1p0_w2p0_r1x4 0 0 ;
  SIZE 19.315 BY 8.580 ;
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
        RECT 0.100 6.370 0.700 6.670 ;
    END
  END IN
  PIN OUT1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 1.910 0.700 2.210 ;
    END
  END OUT1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.100 6.970 0.700 7.270 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 19.215 0.460 ;
      RECT 0.100 0.460 0.460 8.120 ;
      RECT 18.855 0.460 19.215 8.480 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 2.655 1.315 2.945 1.605 ;
      RECT 4.035 1.315 4.325 1.605 ;
      RECT 4.935 1.315 5.225 1.605 ;
      RECT 7.215 1.315 7.505 1.605 ;
      RECT 9.495 1.315 9.785 1.605 ;
      RECT 11.775 1.315 12.065 1.605 ;
      RECT 14.055 1.315 14.345 1.605 ;
      RECT 16.335 1.315 16.625 1.605 ;
      RECT 17.715 1.315 18.005 1.605 ;
      RECT 1.370 1.605 1.530 6.975 ;
      RECT 2.720 1.605 2.880 5.440 ;
      RECT 4.100 1.605 4.260 5.440 ;
      RECT 5.000 1.605 5.160 5.440 ;
      RECT 7.280 1.605 7.440 5.440 ;
      RECT 9.560 1.605 9.720 5.440 ;
      RECT 11.840 1.605 12.000 5.440 ;
      RECT 14.120 1.605 14.280 5.440 ;
      RECT 16.400 1.605 16.560 5.440 ;
      RECT 17.780 1.605 17.940 5.440 ;
      RECT 6.315 1.915 6.605 2.205 ;
      RECT 8.595 1.915 8.885 2.205 ;
      RECT 13.155 1.915 13.445 2.205 ;
      RECT 15.435 1.915 15.725 2.205 ;
      RECT 6.380 2.205 6.540 5.440 ;
      RECT 8.660 2.205 8.820 5.440 ;
      RECT 13.220 2.205 13.380 5.440 ;
      RECT 15.500 2.205 15.660 5.440 ;
      RECT 1.905 2.515 2.195 2.805 ;
      RECT 10.875 2.515 11.165 2.805 ;
      RECT 1.970 2.805 2.130 6.375 ;
      RECT 10.940 2.805 11.100 5.440 ;
      RECT 3.360 5.630 3.620 6.975 ;
      RECT 5.640 5.630 5.900 6.375 ;
      RECT 7.920 5.630 8.180 6.375 ;
      RECT 10.200 5.630 10.460 6.375 ;
      RECT 12.480 5.630 12.740 6.375 ;
      RECT 14.760 5.630 15.020 6.375 ;
      RECT 17.040 5.630 17.300 6.975 ;
      RECT 1.905 6.375 2.195 6.665 ;
      RECT 5.625 6.375 5.915 6.665 ;
      RECT 7.905 6.375 8.195 6.665 ;
      RECT 10.185 6.375 10.475 6.665 ;
      RECT 12.465 6.375 12.755 6.665 ;
      RECT 14.745 6.375 15.035 6.665 ;
      RECT 1.305 6.975 1.595 7.265 ;
      RECT 3.345 6.975 3.635 7.265 ;
      RECT 17.025 6.975 17.315 7.265 ;
      RECT 0.100 8.120 18.855 8.480 ;
    LAYER Metal2 ;
      RECT 1.160 1.310 18.155 1.610 ;
      RECT 0.700 1.910 18.155 2.210 ;
      RECT 1.160 2.510 18.155 2.810 ;
      RECT 0.700 6.370 18.155 6.670 ;
      RECT 0.700 6.970 18.155 7.270 ;
  END
END mirror_n_l1p0_w2p0_r1x4
