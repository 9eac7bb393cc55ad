# ------------------------------------------------------------------------------
# LSUP_LO_X1.lef    abstract written by ocels.views.lef with Magic
# ------------------------------------------------------------------------------
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO LSUP_LO_X1
  CLASS CORE ;
  FOREIGN LSUP_LO_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.720 BY 7.560 ;
  SYMMETRY X Y ;
  SITE Ocels18T ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.390000 ;
    PORT
      LAYER GatPoly ;
        RECT 4.530 7.010 4.660 7.190 ;
        RECT 4.530 5.310 4.660 6.010 ;
        RECT 5.040 5.310 5.170 5.490 ;
        RECT 4.530 4.240 4.660 4.310 ;
        RECT 5.040 4.240 5.170 4.310 ;
        RECT 3.690 3.940 5.170 4.240 ;
      LAYER Metal1 ;
        RECT 3.710 3.900 3.970 4.320 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.528000 ;
    PORT
      LAYER GatPoly ;
        RECT 5.455 1.750 5.905 1.930 ;
        RECT 6.285 1.750 6.735 1.930 ;
        RECT 7.115 1.750 7.565 1.930 ;
        RECT 7.945 1.750 8.395 1.930 ;
        RECT 11.965 1.750 12.415 1.930 ;
        RECT 12.795 1.750 13.245 1.930 ;
        RECT 13.625 1.750 14.075 1.930 ;
        RECT 14.455 1.750 14.905 1.930 ;
        RECT 5.455 0.600 5.905 0.770 ;
        RECT 6.285 0.600 6.735 0.770 ;
        RECT 7.115 0.660 7.565 0.770 ;
        RECT 7.050 0.600 7.565 0.660 ;
        RECT 7.945 0.600 8.395 0.770 ;
        RECT 5.455 0.410 8.395 0.600 ;
        RECT 11.965 0.600 12.415 0.770 ;
        RECT 12.795 0.600 13.245 0.770 ;
        RECT 13.625 0.600 14.075 0.770 ;
        RECT 14.455 0.600 14.905 0.770 ;
        RECT 11.965 0.410 14.905 0.600 ;
        RECT 7.050 0.360 7.350 0.410 ;
        RECT 12.870 0.360 13.170 0.410 ;
      LAYER Metal1 ;
        RECT 6.980 0.405 7.420 0.615 ;
        RECT 12.800 0.405 13.240 0.615 ;
      LAYER Metal2 ;
        RECT 7.055 0.410 13.165 0.610 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.544000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.280 1.220 1.565 4.320 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 18.720 7.780 ;
        RECT 4.720 6.080 4.980 7.340 ;
        RECT 17.040 6.080 17.300 7.340 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 3.480 0.760 3.505 ;
        RECT 0.120 3.455 0.760 3.480 ;
        RECT 0.120 3.265 0.775 3.455 ;
        RECT 0.120 2.620 0.760 3.265 ;
        RECT 5.400 3.255 5.690 3.465 ;
        RECT 14.670 3.255 14.960 3.465 ;
        RECT 5.415 3.100 5.675 3.255 ;
        RECT 14.685 3.100 14.945 3.255 ;
      LAYER Metal2 ;
        RECT 0.000 3.140 18.720 3.580 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 4.720 4.380 4.980 5.240 ;
        RECT 17.040 4.380 17.300 5.240 ;
        RECT 0.475 0.220 0.735 1.680 ;
        RECT 4.770 0.220 4.930 4.380 ;
        RECT 8.965 0.220 9.225 1.000 ;
        RECT 11.135 0.220 11.395 1.000 ;
        RECT 17.090 0.220 17.250 4.380 ;
        RECT 0.000 -0.220 18.720 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 16.850 7.010 16.980 7.190 ;
        RECT 16.850 5.310 16.980 6.010 ;
        RECT 17.360 5.310 17.490 5.490 ;
        RECT 16.850 4.240 16.980 4.310 ;
        RECT 17.360 4.240 17.490 4.310 ;
        RECT 16.605 3.940 17.490 4.240 ;
        RECT 0.820 3.550 1.220 3.730 ;
        RECT 5.735 3.510 9.735 3.690 ;
        RECT 10.625 3.510 14.625 3.690 ;
        RECT 5.735 2.850 9.735 3.210 ;
        RECT 10.625 2.850 14.625 3.210 ;
        RECT 0.820 2.470 1.220 2.550 ;
        RECT 0.770 2.170 1.245 2.470 ;
        RECT 3.040 2.180 3.340 2.470 ;
        RECT 5.735 2.370 9.735 2.550 ;
        RECT 0.795 1.750 1.245 2.170 ;
        RECT 2.135 1.920 5.075 2.180 ;
        RECT 2.135 1.750 2.585 1.920 ;
        RECT 2.965 1.750 3.415 1.920 ;
        RECT 3.795 1.750 4.245 1.920 ;
        RECT 4.625 1.750 5.075 1.920 ;
        RECT 9.285 1.750 9.735 2.370 ;
        RECT 10.625 2.370 14.625 2.550 ;
        RECT 10.625 1.750 11.075 2.370 ;
        RECT 16.605 2.180 16.905 2.470 ;
        RECT 15.285 1.920 18.225 2.180 ;
        RECT 15.285 1.750 15.735 1.920 ;
        RECT 16.115 1.750 16.565 1.920 ;
        RECT 16.945 1.750 17.395 1.920 ;
        RECT 17.775 1.750 18.225 1.920 ;
        RECT 0.795 0.970 1.245 1.150 ;
        RECT 9.285 1.070 9.735 1.450 ;
        RECT 10.625 1.070 11.075 1.450 ;
        RECT 2.135 0.590 2.585 0.770 ;
        RECT 2.965 0.590 3.415 0.770 ;
        RECT 3.795 0.590 4.245 0.770 ;
        RECT 4.625 0.590 5.075 0.770 ;
        RECT 9.285 0.590 9.735 0.770 ;
        RECT 10.625 0.590 11.075 0.770 ;
        RECT 15.285 0.590 15.735 0.770 ;
        RECT 16.115 0.590 16.565 0.770 ;
        RECT 16.945 0.590 17.395 0.770 ;
        RECT 17.775 0.590 18.225 0.770 ;
      LAYER Metal1 ;
        RECT 4.210 5.780 4.470 6.940 ;
        RECT 16.530 5.780 16.790 6.940 ;
        RECT 4.210 5.620 5.490 5.780 ;
        RECT 4.210 4.380 4.470 5.620 ;
        RECT 5.230 4.380 5.490 5.620 ;
        RECT 16.530 5.620 17.810 5.780 ;
        RECT 16.530 4.380 16.790 5.620 ;
        RECT 17.550 4.380 17.810 5.620 ;
        RECT 4.260 2.845 4.420 4.380 ;
        RECT 16.625 4.010 16.885 4.170 ;
        RECT 4.195 2.635 4.485 2.845 ;
        RECT 0.775 2.000 1.065 2.425 ;
        RECT 3.045 2.215 3.335 2.600 ;
        RECT 4.260 2.020 4.420 2.635 ;
        RECT 5.415 2.620 5.675 2.780 ;
        RECT 9.795 2.620 10.055 3.440 ;
        RECT 10.305 2.620 10.565 3.440 ;
        RECT 16.675 2.845 16.835 4.010 ;
        RECT 14.685 2.620 14.945 2.780 ;
        RECT 16.610 2.635 16.900 2.845 ;
        RECT 5.465 2.050 5.625 2.620 ;
        RECT 9.015 2.400 10.850 2.440 ;
        RECT 9.015 2.280 10.980 2.400 ;
        RECT 9.015 2.050 9.175 2.280 ;
        RECT 10.720 2.240 10.980 2.280 ;
        RECT 14.735 2.050 14.895 2.620 ;
        RECT 15.780 2.215 16.070 2.425 ;
        RECT 16.675 2.400 16.835 2.635 ;
        RECT 17.550 2.425 17.710 4.380 ;
        RECT 16.625 2.240 16.885 2.400 ;
        RECT 17.485 2.215 17.775 2.425 ;
        RECT 2.645 1.860 4.565 2.020 ;
        RECT 5.465 1.890 9.175 2.050 ;
        RECT 9.380 1.890 14.895 2.050 ;
        RECT 1.815 1.445 2.075 1.680 ;
        RECT 1.800 1.235 2.090 1.445 ;
        RECT 1.815 0.840 2.075 1.235 ;
        RECT 2.645 0.840 2.905 1.860 ;
        RECT 3.475 1.445 3.735 1.680 ;
        RECT 3.460 1.235 3.750 1.445 ;
        RECT 3.475 0.840 3.735 1.235 ;
        RECT 4.305 0.840 4.565 1.860 ;
        RECT 5.135 1.445 5.395 1.680 ;
        RECT 5.950 1.655 6.240 1.890 ;
        RECT 5.120 1.235 5.410 1.445 ;
        RECT 5.135 0.840 5.395 1.235 ;
        RECT 5.965 0.840 6.225 1.655 ;
        RECT 6.795 1.445 7.055 1.680 ;
        RECT 7.610 1.655 7.900 1.890 ;
        RECT 9.015 1.680 9.175 1.890 ;
        RECT 6.780 1.235 7.070 1.445 ;
        RECT 6.795 0.840 7.055 1.235 ;
        RECT 7.625 0.840 7.885 1.655 ;
        RECT 8.455 1.445 8.715 1.680 ;
        RECT 8.965 1.520 9.225 1.680 ;
        RECT 8.440 1.235 8.730 1.445 ;
        RECT 8.455 0.840 8.715 1.235 ;
        RECT 9.795 0.840 10.055 1.680 ;
        RECT 10.305 0.840 10.565 1.680 ;
        RECT 11.135 1.520 11.395 1.890 ;
        RECT 11.645 1.445 11.905 1.680 ;
        RECT 11.630 1.235 11.920 1.445 ;
        RECT 11.645 0.840 11.905 1.235 ;
        RECT 12.475 0.840 12.735 1.890 ;
        RECT 13.305 1.445 13.565 1.680 ;
        RECT 13.290 1.235 13.580 1.445 ;
        RECT 13.305 0.840 13.565 1.235 ;
        RECT 14.135 0.840 14.395 1.890 ;
        RECT 15.845 1.680 16.005 2.215 ;
        RECT 17.550 1.680 17.710 2.215 ;
        RECT 14.965 1.445 15.225 1.680 ;
        RECT 14.950 1.235 15.240 1.445 ;
        RECT 14.965 0.840 15.225 1.235 ;
        RECT 15.795 0.840 16.055 1.680 ;
        RECT 16.625 1.445 16.885 1.680 ;
        RECT 16.610 1.235 16.900 1.445 ;
        RECT 16.625 0.840 16.885 1.235 ;
        RECT 17.455 0.840 17.715 1.680 ;
        RECT 18.285 1.445 18.545 1.680 ;
        RECT 18.270 1.235 18.560 1.445 ;
        RECT 18.285 0.840 18.545 1.235 ;
      LAYER Metal2 ;
        RECT 4.195 2.640 16.900 2.840 ;
        RECT 0.775 2.220 1.750 2.420 ;
        RECT 3.045 2.220 17.775 2.420 ;
        RECT 1.550 1.860 1.750 2.220 ;
        RECT 1.550 1.660 7.900 1.860 ;
        RECT 1.800 1.240 8.730 1.440 ;
        RECT 11.630 1.240 18.560 1.440 ;
  END
END LSUP_LO_X1
END LIBRARY

