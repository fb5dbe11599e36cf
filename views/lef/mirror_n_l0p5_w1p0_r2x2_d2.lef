# Written by python3 -m rapt.cli build from rapt/; change the source, not this file
MACRO mirror_n_l0p5_w1p0_r2x2_d2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN mirror_n_l0p5_w1p0_r2x2_d2 0 0 ;
  SIZE 17.595 BY 7.580 ;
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
        RECT 0.100 5.370 0.700 5.670 ;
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
        RECT 0.100 5.970 0.700 6.270 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT 0.460 0.100 17.495 0.460 ;
      RECT 0.100 0.460 0.460 7.120 ;
      RECT 17.135 0.460 17.495 7.480 ;
      RECT 1.305 1.315 1.595 1.605 ;
      RECT 2.655 1.315 2.945 1.605 ;
      RECT 3.535 1.315 3.825 1.605 ;
      RECT 4.435 1.315 4.725 1.605 ;
      RECT 5.315 1.315 5.605 1.605 ;
      RECT 6.215 1.315 6.505 1.605 ;
      RECT 7.995 1.315 8.285 1.605 ;
      RECT 9.775 1.315 10.065 1.605 ;
      RECT 11.555 1.315 11.845 1.605 ;
      RECT 13.335 1.315 13.625 1.605 ;
      RECT 14.215 1.315 14.505 1.605 ;
      RECT 15.115 1.315 15.405 1.605 ;
      RECT 15.995 1.315 16.285 1.605 ;
      RECT 1.370 1.605 1.530 5.975 ;
      RECT 2.720 1.605 2.880 4.440 ;
      RECT 3.600 1.605 3.760 4.440 ;
      RECT 4.500 1.605 4.660 4.440 ;
      RECT 5.380 1.605 5.540 4.440 ;
      RECT 6.280 1.605 6.440 4.440 ;
      RECT 8.060 1.605 8.220 4.440 ;
      RECT 9.840 1.605 10.000 4.440 ;
      RECT 11.620 1.605 11.780 4.440 ;
      RECT 13.400 1.605 13.560 4.440 ;
      RECT 14.280 1.605 14.440 4.440 ;
      RECT 15.180 1.605 15.340 4.440 ;
      RECT 16.060 1.605 16.220 4.440 ;
      RECT 8.875 1.915 9.165 2.205 ;
      RECT 12.435 1.915 12.725 2.205 ;
      RECT 8.940 2.205 9.100 4.440 ;
      RECT 12.500 2.205 12.660 4.440 ;
      RECT 1.905 2.515 2.195 2.805 ;
      RECT 7.095 2.515 7.385 2.805 ;
      RECT 10.655 2.515 10.945 2.805 ;
      RECT 1.970 2.805 2.130 5.375 ;
      RECT 7.160 2.805 7.320 4.440 ;
      RECT 10.720 2.805 10.880 4.440 ;
      RECT 3.110 4.630 3.370 5.975 ;
      RECT 4.890 4.630 5.150 5.975 ;
      RECT 6.670 4.630 6.930 5.375 ;
      RECT 8.450 4.630 8.710 5.375 ;
      RECT 10.230 4.630 10.490 5.375 ;
      RECT 12.010 4.630 12.270 5.375 ;
      RECT 13.790 4.630 14.050 5.975 ;
      RECT 15.570 4.630 15.830 5.975 ;
      RECT 1.905 5.375 2.195 5.665 ;
      RECT 6.655 5.375 6.945 5.665 ;
      RECT 8.435 5.375 8.725 5.665 ;
      RECT 10.215 5.375 10.505 5.665 ;
      RECT 11.995 5.375 12.285 5.665 ;
      RECT 1.305 5.975 1.595 6.265 ;
      RECT 3.095 5.975 3.385 6.265 ;
      RECT 4.875 5.975 5.165 6.265 ;
      RECT 13.775 5.975 14.065 6.265 ;
      RECT 15.555 5.975 15.845 6.265 ;
      RECT 0.100 7.120 17.135 7.480 ;
    LAYER Metal2 ;
      RECT 1.160 1.310 16.435 1.610 ;
      RECT 0.700 1.910 16.435 2.210 ;
      RECT 1.160 2.510 16.435 2.810 ;
      RECT 0.700 5.370 16.435 5.670 ;
      RECT 0.700 5.970 16.435 6.270 ;
  END
END mirror_n_l0p5_w1p0_r2x2_d2
