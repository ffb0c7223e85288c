VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_stffd_1
  CLASS CORE ;
  FOREIGN ox_stffd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.262600 ;
    PORT
      LAYER Metal1 ;
        RECT 13.540 0.550 13.700 1.300 ;
        RECT 6.600 1.595 6.760 2.000 ;
        RECT 6.575 1.305 6.785 1.595 ;
        RECT 13.540 1.595 13.700 1.600 ;
        RECT 13.515 1.305 13.725 1.595 ;
        RECT 13.540 1.300 13.700 1.305 ;
      LAYER Metal2 ;
        RECT 6.535 1.340 13.765 1.560 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.421200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 0.550 1.040 1.400 ;
        RECT 0.855 2.695 1.065 2.985 ;
        RECT 0.880 1.400 1.040 2.695 ;
        RECT 20.595 2.695 20.805 2.985 ;
        RECT 20.620 1.400 20.780 2.695 ;
      LAYER Metal2 ;
        RECT 0.815 2.730 20.845 2.950 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    ANTENNADIFFAREA 1.303800 ;
    PORT
      LAYER Metal1 ;
        RECT 9.520 0.700 9.680 0.710 ;
        RECT 8.380 1.165 8.540 3.170 ;
        RECT 8.355 0.875 8.565 1.165 ;
        RECT 9.520 1.165 9.680 2.300 ;
        RECT 9.495 0.875 9.705 1.165 ;
        RECT 9.520 0.710 9.680 0.875 ;
        RECT 9.520 0.660 9.680 0.700 ;
        RECT 11.860 1.165 12.020 1.600 ;
        RECT 11.835 0.875 12.045 1.165 ;
      LAYER Metal2 ;
        RECT 8.315 0.910 12.085 1.130 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    ANTENNADIFFAREA 1.444200 ;
    PORT
      LAYER Metal1 ;
        RECT 11.440 0.700 11.600 2.700 ;
        RECT 8.800 0.735 8.960 1.600 ;
        RECT 8.775 0.445 8.985 0.735 ;
        RECT 12.280 0.735 12.440 3.170 ;
        RECT 11.415 0.700 11.440 0.735 ;
        RECT 11.600 0.700 11.625 0.735 ;
        RECT 11.415 0.445 11.625 0.700 ;
        RECT 12.255 0.445 12.465 0.735 ;
      LAYER Metal2 ;
        RECT 8.735 0.480 12.505 0.700 ;
    END
  END Q_N
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.600 0.220 ;
        RECT 1.300 0.220 1.460 0.820 ;
        RECT 2.660 0.220 2.820 1.100 ;
        RECT 5.340 0.220 5.500 1.260 ;
        RECT 7.540 0.220 7.700 0.760 ;
        RECT 10.360 0.220 10.520 1.260 ;
        RECT 13.120 0.220 13.280 0.820 ;
        RECT 16.160 0.220 16.320 1.260 ;
        RECT 18.000 0.220 18.160 1.100 ;
        RECT 20.200 0.220 20.360 0.820 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.600 4.000 ;
        RECT 0.460 2.230 0.620 3.560 ;
        RECT 2.660 2.230 2.820 3.560 ;
        RECT 5.340 2.960 5.500 3.560 ;
        RECT 7.540 2.230 7.700 3.560 ;
        RECT 10.360 3.020 10.520 3.560 ;
        RECT 13.120 2.230 13.280 3.560 ;
        RECT 16.160 2.960 16.320 3.560 ;
        RECT 18.000 2.230 18.160 3.560 ;
        RECT 21.040 2.230 21.200 3.560 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 1.695 2.265 1.905 2.555 ;
        RECT 1.720 1.400 1.880 2.265 ;
        RECT 2.140 1.165 2.300 3.170 ;
        RECT 3.500 2.125 3.660 3.170 ;
        RECT 4.440 2.125 4.600 2.130 ;
        RECT 3.475 1.835 3.685 2.125 ;
        RECT 4.415 1.835 4.625 2.125 ;
        RECT 4.920 1.930 5.080 2.000 ;
        RECT 5.760 1.930 5.920 2.000 ;
        RECT 0.435 0.875 0.645 1.165 ;
        RECT 2.115 0.875 2.325 1.165 ;
        RECT 0.460 0.560 0.620 0.875 ;
        RECT 2.140 0.560 2.300 0.875 ;
        RECT 3.080 0.735 3.240 1.600 ;
        RECT 3.055 0.445 3.265 0.735 ;
        RECT 3.500 0.500 3.660 1.835 ;
        RECT 4.440 1.200 4.600 1.835 ;
        RECT 4.920 1.770 5.920 1.930 ;
        RECT 4.920 1.700 5.080 1.770 ;
        RECT 4.020 0.735 4.180 1.070 ;
        RECT 3.995 0.445 4.205 0.735 ;
        RECT 5.760 1.165 5.920 1.770 ;
        RECT 5.735 0.875 5.945 1.165 ;
        RECT 6.180 0.735 6.340 3.220 ;
        RECT 7.020 0.735 7.180 1.260 ;
        RECT 6.155 0.445 6.365 0.735 ;
        RECT 6.995 0.445 7.205 0.735 ;
        RECT 7.960 0.735 8.120 1.450 ;
        RECT 9.915 2.265 10.125 2.555 ;
        RECT 9.940 1.830 10.100 2.265 ;
        RECT 10.755 1.835 10.965 2.125 ;
        RECT 10.780 1.450 10.940 1.835 ;
        RECT 7.935 0.445 8.145 0.735 ;
        RECT 13.960 1.930 14.120 3.280 ;
        RECT 14.900 1.930 15.060 2.000 ;
        RECT 13.960 1.770 15.060 1.930 ;
        RECT 12.700 1.165 12.860 1.450 ;
        RECT 12.675 0.875 12.885 1.165 ;
        RECT 13.960 0.560 14.120 1.770 ;
        RECT 14.900 1.700 15.060 1.770 ;
        RECT 14.480 1.165 14.640 1.260 ;
        RECT 15.320 1.165 15.480 3.220 ;
        RECT 17.060 2.555 17.220 2.560 ;
        RECT 17.035 2.265 17.245 2.555 ;
        RECT 15.740 1.930 15.900 2.000 ;
        RECT 16.580 1.930 16.740 2.000 ;
        RECT 15.740 1.770 16.740 1.930 ;
        RECT 17.060 1.800 17.220 2.265 ;
        RECT 18.840 2.555 19.000 3.170 ;
        RECT 18.815 2.265 19.025 2.555 ;
        RECT 14.455 0.875 14.665 1.165 ;
        RECT 15.295 0.875 15.505 1.165 ;
        RECT 14.480 0.660 14.640 0.875 ;
        RECT 15.740 0.735 15.900 1.770 ;
        RECT 16.580 1.700 16.740 1.770 ;
        RECT 15.715 0.445 15.925 0.735 ;
        RECT 18.420 1.165 18.580 1.600 ;
        RECT 17.455 0.875 17.665 1.165 ;
        RECT 17.480 0.500 17.640 0.875 ;
        RECT 18.395 0.875 18.605 1.165 ;
        RECT 18.840 0.500 19.000 2.265 ;
        RECT 19.360 0.735 19.520 3.170 ;
        RECT 19.755 1.835 19.965 2.125 ;
        RECT 19.780 1.400 19.940 1.835 ;
        RECT 19.335 0.445 19.545 0.735 ;
        RECT 21.040 0.735 21.200 1.130 ;
        RECT 21.015 0.445 21.225 0.735 ;
      LAYER Metal2 ;
        RECT 1.655 2.300 19.065 2.520 ;
        RECT 3.435 1.870 20.005 2.090 ;
        RECT 0.395 0.910 5.985 1.130 ;
        RECT 12.635 0.910 18.645 1.130 ;
        RECT 3.015 0.480 8.185 0.700 ;
        RECT 15.675 0.480 21.265 0.700 ;
      LAYER Via1 ;
        RECT 0.860 2.740 1.060 2.940 ;
        RECT 1.700 2.310 1.900 2.510 ;
        RECT 0.440 0.920 0.640 1.120 ;
        RECT 3.480 1.880 3.680 2.080 ;
        RECT 4.420 1.880 4.620 2.080 ;
        RECT 2.120 0.920 2.320 1.120 ;
        RECT 3.060 0.490 3.260 0.690 ;
        RECT 5.740 0.920 5.940 1.120 ;
        RECT 4.000 0.490 4.200 0.690 ;
        RECT 9.920 2.310 10.120 2.510 ;
        RECT 6.580 1.350 6.780 1.550 ;
        RECT 6.160 0.490 6.360 0.690 ;
        RECT 7.000 0.490 7.200 0.690 ;
        RECT 8.360 0.920 8.560 1.120 ;
        RECT 10.760 1.880 10.960 2.080 ;
        RECT 9.500 0.920 9.700 1.120 ;
        RECT 7.940 0.490 8.140 0.690 ;
        RECT 8.780 0.490 8.980 0.690 ;
        RECT 11.840 0.920 12.040 1.120 ;
        RECT 13.520 1.350 13.720 1.550 ;
        RECT 12.680 0.920 12.880 1.120 ;
        RECT 11.420 0.490 11.620 0.690 ;
        RECT 12.260 0.490 12.460 0.690 ;
        RECT 17.040 2.310 17.240 2.510 ;
        RECT 20.600 2.740 20.800 2.940 ;
        RECT 18.820 2.310 19.020 2.510 ;
        RECT 14.460 0.920 14.660 1.120 ;
        RECT 15.300 0.920 15.500 1.120 ;
        RECT 17.460 0.920 17.660 1.120 ;
        RECT 15.720 0.490 15.920 0.690 ;
        RECT 18.400 0.920 18.600 1.120 ;
        RECT 19.760 1.880 19.960 2.080 ;
        RECT 19.340 0.490 19.540 0.690 ;
        RECT 21.020 0.490 21.220 0.690 ;
  END
END ox_stffd_1
END LIBRARY
