# ------------------------------------------------------------------------------
# LSUP_XC_X1.lef    abstract written by ocels.views.lef with Magic
# ------------------------------------------------------------------------------
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO LSUP_XC_X1
  CLASS CORE ;
  FOREIGN LSUP_XC_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 7.560 ;
  SYMMETRY X Y ;
  SITE Ocels18T ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.004000 ;
    PORT
      LAYER GatPoly ;
        RECT 5.305 6.510 5.435 6.690 ;
        RECT 5.305 5.390 5.435 6.010 ;
        RECT 5.305 4.250 5.435 5.090 ;
        RECT 4.915 3.950 5.435 4.250 ;
        RECT 4.440 1.950 5.720 2.250 ;
        RECT 4.440 1.770 4.890 1.950 ;
        RECT 5.270 1.770 5.720 1.950 ;
        RECT 4.440 0.590 4.890 0.770 ;
        RECT 5.270 0.590 5.720 0.770 ;
      LAYER Metal1 ;
        RECT 4.935 4.020 5.195 4.180 ;
        RECT 4.985 2.180 5.145 4.020 ;
        RECT 4.935 2.020 5.195 2.180 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.544000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.585 2.660 6.845 3.520 ;
        RECT 6.610 1.500 6.845 2.660 ;
        RECT 6.610 1.040 6.870 1.500 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 7.200 7.780 ;
        RECT 4.985 6.080 5.245 7.340 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 3.455 0.625 3.520 ;
        RECT 2.605 3.455 2.865 3.520 ;
        RECT 5.425 3.455 6.065 3.520 ;
        RECT 0.350 3.265 0.640 3.455 ;
        RECT 2.590 3.265 2.880 3.455 ;
        RECT 5.425 3.265 6.080 3.455 ;
        RECT 0.365 3.100 0.625 3.265 ;
        RECT 2.605 3.100 2.865 3.265 ;
        RECT 5.425 2.660 6.065 3.265 ;
      LAYER Metal2 ;
        RECT 0.000 3.140 7.200 3.580 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 4.585 5.160 5.245 5.320 ;
        RECT 1.120 0.220 1.380 1.700 ;
        RECT 2.780 0.220 3.040 1.700 ;
        RECT 4.120 0.220 4.380 1.700 ;
        RECT 4.585 0.220 4.745 5.160 ;
        RECT 5.780 0.220 6.040 1.700 ;
        RECT 0.000 -0.220 7.200 0.220 ;
    END
  END VSS
  OBS
      LAYER GatPoly ;
        RECT 0.685 3.590 1.485 3.770 ;
        RECT 2.925 3.590 3.725 3.770 ;
        RECT 6.125 3.590 6.525 3.770 ;
        RECT 0.685 2.250 1.485 3.290 ;
        RECT 0.610 2.240 1.485 2.250 ;
        RECT 0.610 1.950 1.200 2.240 ;
        RECT 0.610 1.420 1.060 1.950 ;
        RECT 1.440 1.770 1.890 1.950 ;
        RECT 2.270 1.770 2.720 2.250 ;
        RECT 2.925 1.950 3.725 3.290 ;
        RECT 6.125 2.250 6.525 2.590 ;
        RECT 6.070 1.950 6.550 2.250 ;
        RECT 3.100 1.420 3.550 1.950 ;
        RECT 6.100 1.570 6.550 1.950 ;
        RECT 0.610 0.940 1.060 1.120 ;
        RECT 3.100 0.940 3.550 1.120 ;
        RECT 6.100 0.790 6.550 0.970 ;
        RECT 1.440 0.600 1.890 0.770 ;
        RECT 2.270 0.600 2.720 0.770 ;
        RECT 1.440 0.410 2.720 0.600 ;
      LAYER Metal1 ;
        RECT 5.495 5.740 5.755 6.440 ;
        RECT 2.065 5.580 5.755 5.740 ;
        RECT 1.545 2.555 1.805 3.520 ;
        RECT 2.065 2.600 2.225 5.580 ;
        RECT 5.495 5.160 5.755 5.580 ;
        RECT 3.610 3.360 4.045 3.520 ;
        RECT 2.065 2.440 2.575 2.600 ;
        RECT 2.415 2.180 2.575 2.440 ;
        RECT 0.705 2.020 0.965 2.180 ;
        RECT 2.365 2.020 2.625 2.180 ;
        RECT 2.970 2.020 3.405 2.180 ;
        RECT 0.290 1.000 0.550 1.550 ;
        RECT 0.755 0.945 0.915 2.020 ;
        RECT 0.730 0.655 0.940 0.945 ;
        RECT 1.950 0.840 2.210 1.700 ;
        RECT 3.245 1.445 3.405 2.020 ;
        RECT 3.220 1.155 3.430 1.445 ;
        RECT 3.610 0.655 3.870 3.360 ;
        RECT 6.090 2.020 6.405 2.180 ;
        RECT 4.950 0.655 5.210 1.700 ;
        RECT 6.245 0.945 6.405 2.020 ;
        RECT 6.220 0.655 6.430 0.945 ;
      LAYER Metal2 ;
        RECT 1.570 2.555 1.780 2.845 ;
        RECT 1.575 1.445 1.775 2.555 ;
        RECT 0.275 1.155 3.470 1.445 ;
        RECT 0.730 0.900 0.940 0.945 ;
        RECT 3.635 0.900 3.845 0.945 ;
        RECT 4.975 0.900 5.185 0.945 ;
        RECT 6.220 0.900 6.430 0.945 ;
        RECT 0.730 0.700 6.430 0.900 ;
        RECT 0.730 0.655 0.940 0.700 ;
        RECT 3.635 0.655 3.845 0.700 ;
        RECT 4.975 0.655 5.185 0.700 ;
        RECT 6.220 0.655 6.430 0.700 ;
  END
END LSUP_XC_X1
END LIBRARY

