# ------------------------------------------------------------------------------
# LCRFF_X1.lef    abstract written by ocels.views.lef with Magic
# ------------------------------------------------------------------------------
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO LCRFF_X1
  CLASS CORE ;
  FOREIGN LCRFF_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.200 BY 7.560 ;
  SYMMETRY X Y ;
  SITE Ocels18T ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.425000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.210 5.660 2.470 6.690 ;
        RECT 2.210 5.500 3.490 5.660 ;
        RECT 3.230 4.960 3.490 5.500 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.162500 ;
    PORT
      LAYER GatPoly ;
        RECT 4.735 7.080 4.865 7.260 ;
        RECT 4.735 6.030 4.865 6.330 ;
        RECT 4.650 5.730 4.950 6.030 ;
        RECT 4.735 5.060 4.865 5.730 ;
        RECT 4.735 4.380 4.865 4.560 ;
      LAYER Metal1 ;
        RECT 4.670 5.700 4.930 6.060 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.500400 ;
    PORT
      LAYER Metal1 ;
        RECT 8.690 6.080 8.950 6.720 ;
        RECT 8.690 4.800 8.850 6.080 ;
        RECT 8.510 4.440 8.850 4.800 ;
        RECT 8.690 1.300 8.850 4.440 ;
        RECT 8.640 0.840 8.900 1.300 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 19.200 7.780 ;
        RECT 0.885 6.080 1.145 7.340 ;
        RECT 4.925 6.400 5.185 7.340 ;
        RECT 6.095 6.800 6.355 7.340 ;
        RECT 5.545 6.540 6.905 6.800 ;
        RECT 7.910 6.080 8.170 7.340 ;
        RECT 9.470 6.080 9.730 7.340 ;
        RECT 11.030 6.080 11.290 7.340 ;
        RECT 17.035 6.080 17.295 7.340 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 3.255 4.025 3.465 ;
        RECT 15.175 3.255 15.465 3.465 ;
        RECT 16.715 3.455 16.975 3.610 ;
        RECT 16.700 3.265 16.990 3.455 ;
        RECT 3.750 3.100 4.010 3.255 ;
        RECT 15.190 3.100 15.450 3.255 ;
        RECT 16.715 3.110 16.975 3.265 ;
      LAYER Metal2 ;
        RECT 0.000 3.140 19.200 3.580 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.885 4.380 1.145 5.240 ;
        RECT 4.925 4.380 5.185 5.240 ;
        RECT 17.035 4.915 17.295 5.240 ;
        RECT 18.055 4.915 18.315 5.240 ;
        RECT 17.020 4.705 17.310 4.915 ;
        RECT 18.040 4.705 18.330 4.915 ;
        RECT 17.035 4.380 17.295 4.705 ;
        RECT 18.055 4.380 18.315 4.705 ;
        RECT 0.935 3.530 1.095 4.380 ;
        RECT 4.975 3.680 5.135 4.380 ;
        RECT 18.105 3.980 18.265 4.380 ;
        RECT 18.105 3.820 18.585 3.980 ;
        RECT 0.615 3.370 1.095 3.530 ;
        RECT 4.765 3.520 5.135 3.680 ;
        RECT 0.615 0.220 0.775 3.370 ;
        RECT 4.765 0.220 4.925 3.520 ;
        RECT 7.300 0.220 7.560 1.000 ;
        RECT 9.470 0.220 9.730 1.300 ;
        RECT 11.640 0.220 11.900 1.000 ;
        RECT 18.425 0.220 18.585 3.820 ;
        RECT 0.000 -0.220 19.200 0.220 ;
      LAYER Metal2 ;
        RECT 17.020 4.710 18.330 4.910 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.695 7.010 0.825 7.190 ;
        RECT 17.355 7.010 17.485 7.190 ;
        RECT 2.530 6.760 2.660 6.940 ;
        RECT 3.040 6.760 3.170 6.940 ;
        RECT 8.230 6.790 8.630 6.970 ;
        RECT 9.010 6.790 9.410 6.970 ;
        RECT 9.790 6.790 10.190 6.970 ;
        RECT 10.570 6.790 10.970 6.970 ;
        RECT 5.275 6.350 5.475 6.480 ;
        RECT 6.975 6.350 7.155 6.480 ;
        RECT 0.695 5.310 0.825 6.010 ;
        RECT 1.205 5.310 1.335 5.490 ;
        RECT 2.530 5.390 2.660 6.010 ;
        RECT 3.040 5.390 3.170 6.010 ;
        RECT 5.275 5.850 5.405 6.350 ;
        RECT 5.160 5.550 5.460 5.850 ;
        RECT 8.230 5.840 8.630 6.010 ;
        RECT 9.010 5.840 9.410 6.010 ;
        RECT 5.245 5.310 5.375 5.550 ;
        RECT 8.230 5.510 9.410 5.840 ;
        RECT 9.790 5.840 10.190 6.010 ;
        RECT 10.570 5.840 10.970 6.010 ;
        RECT 9.790 5.510 10.970 5.840 ;
        RECT 17.355 5.310 17.485 6.010 ;
        RECT 17.865 5.310 17.995 5.490 ;
        RECT 2.530 4.820 2.660 4.890 ;
        RECT 3.040 4.820 3.170 4.890 ;
        RECT 2.445 4.520 2.745 4.820 ;
        RECT 2.955 4.520 3.255 4.820 ;
        RECT 0.695 4.140 0.825 4.310 ;
        RECT 1.205 4.140 1.335 4.310 ;
        RECT 0.695 4.050 1.335 4.140 ;
        RECT 5.245 4.130 5.375 4.310 ;
        RECT 17.355 4.140 17.485 4.310 ;
        RECT 17.865 4.140 17.995 4.310 ;
        RECT 17.355 4.050 17.995 4.140 ;
        RECT 0.305 3.750 1.335 4.050 ;
        RECT 17.050 3.750 17.995 4.050 ;
        RECT 4.070 3.510 8.070 3.690 ;
        RECT 11.130 3.510 15.130 3.690 ;
        RECT 4.070 2.850 8.070 3.210 ;
        RECT 11.130 2.850 15.130 3.210 ;
        RECT 3.035 2.180 3.335 2.470 ;
        RECT 4.070 2.370 8.070 2.550 ;
        RECT 0.470 1.920 3.410 2.180 ;
        RECT 0.470 1.750 0.920 1.920 ;
        RECT 1.300 1.750 1.750 1.920 ;
        RECT 2.130 1.750 2.580 1.920 ;
        RECT 2.960 1.750 3.410 1.920 ;
        RECT 3.790 1.750 4.240 1.930 ;
        RECT 4.620 1.750 5.070 1.930 ;
        RECT 5.450 1.750 5.900 1.930 ;
        RECT 6.280 1.750 6.730 1.930 ;
        RECT 7.620 1.750 8.070 2.370 ;
        RECT 11.130 2.370 15.130 2.550 ;
        RECT 11.130 1.750 11.580 2.370 ;
        RECT 15.865 2.180 16.165 2.470 ;
        RECT 12.470 1.750 12.920 1.930 ;
        RECT 13.300 1.750 13.750 1.930 ;
        RECT 14.130 1.750 14.580 1.930 ;
        RECT 14.960 1.750 15.410 1.930 ;
        RECT 15.790 1.920 18.730 2.180 ;
        RECT 15.790 1.750 16.240 1.920 ;
        RECT 16.620 1.750 17.070 1.920 ;
        RECT 17.450 1.750 17.900 1.920 ;
        RECT 18.280 1.750 18.730 1.920 ;
        RECT 7.620 1.070 8.070 1.450 ;
        RECT 8.960 1.370 9.410 1.750 ;
        RECT 9.790 1.370 10.240 1.750 ;
        RECT 11.130 1.070 11.580 1.450 ;
        RECT 0.470 0.590 0.920 0.770 ;
        RECT 1.300 0.590 1.750 0.770 ;
        RECT 2.130 0.590 2.580 0.770 ;
        RECT 2.960 0.590 3.410 0.770 ;
        RECT 3.790 0.600 4.240 0.770 ;
        RECT 4.620 0.600 5.070 0.770 ;
        RECT 5.450 0.600 5.900 0.770 ;
        RECT 6.280 0.600 6.730 0.770 ;
        RECT 3.790 0.410 6.730 0.600 ;
        RECT 7.620 0.590 8.070 0.770 ;
        RECT 8.960 0.590 9.410 0.770 ;
        RECT 9.790 0.590 10.240 0.770 ;
        RECT 11.130 0.590 11.580 0.770 ;
        RECT 12.470 0.600 12.920 0.770 ;
        RECT 13.300 0.600 13.750 0.770 ;
        RECT 14.130 0.600 14.580 0.770 ;
        RECT 14.960 0.600 15.410 0.770 ;
        RECT 12.470 0.410 15.410 0.600 ;
        RECT 15.790 0.590 16.240 0.770 ;
        RECT 16.620 0.590 17.070 0.770 ;
        RECT 17.450 0.590 17.900 0.770 ;
        RECT 18.280 0.590 18.730 0.770 ;
        RECT 5.525 0.360 5.825 0.410 ;
        RECT 13.375 0.360 13.675 0.410 ;
      LAYER Metal1 ;
        RECT 0.375 5.740 0.635 6.940 ;
        RECT 4.415 6.785 4.675 7.010 ;
        RECT 2.720 6.490 2.980 6.690 ;
        RECT 2.705 6.280 2.995 6.490 ;
        RECT 3.230 6.465 3.490 6.690 ;
        RECT 4.015 6.625 4.675 6.785 ;
        RECT 3.230 6.305 3.830 6.465 ;
        RECT 2.720 6.080 2.980 6.280 ;
        RECT 3.230 6.080 3.490 6.305 ;
        RECT 0.375 5.580 1.655 5.740 ;
        RECT 0.375 4.380 0.635 5.580 ;
        RECT 1.395 4.380 1.655 5.580 ;
        RECT 2.210 5.220 2.470 5.320 ;
        RECT 2.720 5.245 2.980 5.320 ;
        RECT 1.860 5.060 2.470 5.220 ;
        RECT 0.200 3.795 0.750 4.005 ;
        RECT 1.445 2.020 1.605 4.380 ;
        RECT 1.860 3.840 2.020 5.060 ;
        RECT 2.210 4.960 2.470 5.060 ;
        RECT 2.705 5.035 2.995 5.245 ;
        RECT 2.720 4.960 2.980 5.035 ;
        RECT 2.450 4.300 2.740 4.775 ;
        RECT 2.960 4.300 3.250 4.775 ;
        RECT 3.670 3.840 3.830 6.305 ;
        RECT 4.015 4.890 4.175 6.625 ;
        RECT 4.415 6.400 4.675 6.625 ;
        RECT 5.545 6.030 6.905 6.290 ;
        RECT 10.250 6.080 10.510 6.720 ;
        RECT 5.110 5.500 5.455 5.805 ;
        RECT 5.435 5.180 5.695 5.240 ;
        RECT 5.920 5.180 6.080 6.030 ;
        RECT 9.055 5.580 9.315 5.740 ;
        RECT 9.885 5.580 10.145 5.740 ;
        RECT 5.435 5.020 6.080 5.180 ;
        RECT 4.415 4.890 4.675 4.990 ;
        RECT 4.015 4.775 4.675 4.890 ;
        RECT 4.015 4.730 4.690 4.775 ;
        RECT 4.400 4.565 4.690 4.730 ;
        RECT 5.435 4.390 5.695 5.020 ;
        RECT 5.420 3.980 5.710 4.390 ;
        RECT 5.420 3.900 5.755 3.980 ;
        RECT 1.860 3.680 3.830 3.840 ;
        RECT 5.485 3.820 5.755 3.900 ;
        RECT 3.105 2.905 3.265 3.680 ;
        RECT 3.040 2.695 3.330 2.905 ;
        RECT 3.105 2.400 3.265 2.695 ;
        RECT 3.750 2.620 4.010 2.780 ;
        RECT 3.055 2.240 3.315 2.400 ;
        RECT 3.800 2.075 3.960 2.620 ;
        RECT 0.980 1.860 2.900 2.020 ;
        RECT 3.735 1.865 4.025 2.075 ;
        RECT 4.285 1.865 4.575 2.075 ;
        RECT 0.150 1.445 0.410 1.680 ;
        RECT 0.135 1.235 0.425 1.445 ;
        RECT 0.150 0.840 0.410 1.235 ;
        RECT 0.980 1.025 1.240 1.860 ;
        RECT 1.810 1.445 2.070 1.680 ;
        RECT 1.795 1.235 2.085 1.445 ;
        RECT 0.965 0.815 1.255 1.025 ;
        RECT 1.810 0.840 2.070 1.235 ;
        RECT 2.640 0.840 2.900 1.860 ;
        RECT 3.470 1.445 3.730 1.680 ;
        RECT 3.455 1.235 3.745 1.445 ;
        RECT 3.470 0.840 3.730 1.235 ;
        RECT 4.300 0.840 4.560 1.865 ;
        RECT 5.130 1.445 5.390 1.680 ;
        RECT 5.115 1.235 5.405 1.445 ;
        RECT 5.130 0.840 5.390 1.235 ;
        RECT 5.595 0.615 5.755 3.820 ;
        RECT 8.130 2.620 8.390 3.440 ;
        RECT 9.105 2.485 9.265 5.580 ;
        RECT 7.285 2.275 7.575 2.485 ;
        RECT 9.040 2.275 9.330 2.485 ;
        RECT 5.945 2.050 6.235 2.075 ;
        RECT 7.350 2.050 7.510 2.275 ;
        RECT 5.945 1.890 7.510 2.050 ;
        RECT 5.945 1.865 6.235 1.890 ;
        RECT 5.960 0.840 6.220 1.865 ;
        RECT 7.350 1.680 7.510 1.890 ;
        RECT 7.700 1.865 8.295 2.075 ;
        RECT 9.105 1.680 9.265 2.275 ;
        RECT 9.935 2.075 10.095 5.580 ;
        RECT 9.870 1.865 10.160 2.075 ;
        RECT 9.935 1.680 10.095 1.865 ;
        RECT 6.790 1.445 7.050 1.680 ;
        RECT 7.300 1.520 7.560 1.680 ;
        RECT 6.775 1.235 7.065 1.445 ;
        RECT 6.790 0.840 7.050 1.235 ;
        RECT 8.130 0.840 8.390 1.680 ;
        RECT 9.055 1.520 9.315 1.680 ;
        RECT 9.885 1.520 10.145 1.680 ;
        RECT 10.350 1.300 10.510 6.080 ;
        RECT 17.545 4.380 17.805 6.940 ;
        RECT 15.935 3.820 17.330 3.980 ;
        RECT 10.810 2.620 11.070 3.440 ;
        RECT 15.190 2.620 15.450 2.780 ;
        RECT 11.210 2.275 11.900 2.485 ;
        RECT 11.225 2.240 11.485 2.275 ;
        RECT 11.625 2.050 11.915 2.075 ;
        RECT 15.240 2.050 15.400 2.620 ;
        RECT 15.935 2.400 16.095 3.820 ;
        RECT 17.595 2.905 17.755 4.380 ;
        RECT 17.530 2.695 17.820 2.905 ;
        RECT 15.885 2.240 16.145 2.400 ;
        RECT 11.625 1.890 15.400 2.050 ;
        RECT 11.625 1.865 11.915 1.890 ;
        RECT 11.690 1.680 11.850 1.865 ;
        RECT 10.300 0.840 10.560 1.300 ;
        RECT 10.810 0.840 11.070 1.680 ;
        RECT 11.640 1.520 11.900 1.680 ;
        RECT 12.150 1.445 12.410 1.680 ;
        RECT 12.135 1.235 12.425 1.445 ;
        RECT 12.150 0.840 12.410 1.235 ;
        RECT 12.980 0.840 13.240 1.890 ;
        RECT 13.810 1.445 14.070 1.680 ;
        RECT 13.795 1.235 14.085 1.445 ;
        RECT 13.810 0.840 14.070 1.235 ;
        RECT 14.640 0.840 14.900 1.890 ;
        RECT 15.470 1.445 15.730 1.680 ;
        RECT 15.455 1.235 15.745 1.445 ;
        RECT 15.470 0.840 15.730 1.235 ;
        RECT 15.935 1.065 16.095 2.240 ;
        RECT 17.595 2.020 17.755 2.695 ;
        RECT 16.300 1.860 18.220 2.020 ;
        RECT 15.910 0.775 16.120 1.065 ;
        RECT 16.300 0.840 16.560 1.860 ;
        RECT 17.130 1.445 17.390 1.680 ;
        RECT 17.115 1.235 17.405 1.445 ;
        RECT 17.130 0.840 17.390 1.235 ;
        RECT 17.960 0.840 18.220 1.860 ;
        RECT 18.790 1.445 19.050 1.680 ;
        RECT 18.775 1.235 19.065 1.445 ;
        RECT 18.790 0.840 19.050 1.235 ;
        RECT 5.455 0.405 5.895 0.615 ;
        RECT 13.305 0.405 13.745 0.615 ;
      LAYER Metal2 ;
        RECT 2.705 6.285 2.995 6.485 ;
        RECT 2.750 5.240 2.950 6.285 ;
        RECT 5.165 5.600 5.455 5.800 ;
        RECT 0.355 5.040 2.995 5.240 ;
        RECT 0.355 4.000 0.555 5.040 ;
        RECT 5.210 4.770 5.410 5.600 ;
        RECT 2.450 4.570 2.740 4.770 ;
        RECT 2.960 4.570 5.410 4.770 ;
        RECT 2.495 4.350 2.695 4.570 ;
        RECT 2.495 4.150 5.710 4.350 ;
        RECT 0.310 3.800 0.600 4.000 ;
        RECT 3.040 2.700 17.820 2.900 ;
        RECT 7.285 2.280 11.500 2.480 ;
        RECT 3.735 1.870 6.235 2.070 ;
        RECT 7.700 1.870 11.915 2.070 ;
        RECT 0.135 1.240 7.065 1.440 ;
        RECT 12.135 1.240 19.065 1.440 ;
        RECT 0.965 0.820 16.160 1.020 ;
        RECT 5.530 0.410 13.670 0.610 ;
  END
END LCRFF_X1
END LIBRARY

