VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_saff_1
  CLASS CORE ;
  FOREIGN ox_saff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.262600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 0.550 1.040 1.350 ;
        RECT 0.880 1.350 1.040 1.650 ;
        RECT 0.855 0.875 0.880 1.165 ;
        RECT 1.040 0.875 1.065 1.165 ;
        RECT 3.080 1.165 3.240 2.000 ;
        RECT 3.055 0.875 3.265 1.165 ;
      LAYER Metal2 ;
        RECT 0.815 0.910 3.305 1.130 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.509600 ;
    PORT
      LAYER Metal1 ;
        RECT 4.240 0.550 4.400 1.400 ;
        RECT 4.240 2.080 4.400 2.150 ;
        RECT 5.080 2.080 5.240 2.150 ;
        RECT 4.240 1.920 5.240 2.080 ;
        RECT 4.240 1.400 4.400 1.920 ;
        RECT 5.080 1.850 5.240 1.920 ;
        RECT 4.215 0.875 4.240 1.165 ;
        RECT 4.400 0.875 4.425 1.165 ;
      LAYER Metal2 ;
        RECT 3.970 0.910 4.670 1.130 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    ANTENNADIFFAREA 2.042000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.440 0.710 11.600 0.890 ;
        RECT 11.440 2.555 11.600 3.270 ;
        RECT 11.415 2.265 11.625 2.555 ;
        RECT 11.440 0.890 11.600 2.265 ;
        RECT 13.120 2.555 13.280 3.170 ;
        RECT 13.095 2.265 13.305 2.555 ;
        RECT 13.935 2.265 14.145 2.555 ;
        RECT 13.120 2.230 13.280 2.265 ;
        RECT 11.440 0.500 11.600 0.710 ;
        RECT 13.960 0.660 14.120 2.265 ;
        RECT 15.990 2.260 16.290 2.560 ;
      LAYER Metal2 ;
        RECT 11.375 2.300 16.285 2.520 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    ANTENNADIFFAREA 2.042000 ;
    PORT
      LAYER Metal1 ;
        RECT 18.160 0.700 18.320 3.100 ;
        RECT 13.470 1.300 13.770 1.600 ;
        RECT 16.480 1.595 16.640 3.170 ;
        RECT 18.160 3.100 18.320 3.270 ;
        RECT 15.615 1.305 15.825 1.595 ;
        RECT 16.455 1.305 16.665 1.595 ;
        RECT 15.640 0.660 15.800 1.305 ;
        RECT 18.135 1.305 18.160 1.595 ;
        RECT 18.320 1.305 18.345 1.595 ;
        RECT 18.160 0.500 18.320 0.700 ;
      LAYER Metal2 ;
        RECT 13.475 1.340 18.385 1.560 ;
    END
  END Q_N
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.720 0.220 ;
        RECT 1.300 0.220 1.460 0.820 ;
        RECT 4.660 0.220 4.820 1.260 ;
        RECT 9.900 0.220 10.060 1.100 ;
        RECT 12.280 0.220 12.440 1.100 ;
        RECT 14.800 0.220 14.960 1.260 ;
        RECT 17.320 0.220 17.480 1.100 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 18.720 4.000 ;
        RECT 1.300 2.680 1.460 3.560 ;
        RECT 2.660 3.020 2.820 3.560 ;
        RECT 4.660 2.330 4.820 3.560 ;
        RECT 6.340 3.020 6.500 3.560 ;
        RECT 8.120 1.650 8.280 3.560 ;
        RECT 8.050 1.350 8.350 1.650 ;
        RECT 9.900 2.580 10.060 3.560 ;
        RECT 12.280 2.230 12.440 3.560 ;
        RECT 14.800 3.020 14.960 3.560 ;
        RECT 17.320 2.230 17.480 3.560 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.460 0.735 0.620 3.280 ;
        RECT 1.820 2.985 1.980 3.280 ;
        RECT 3.500 2.985 3.660 3.270 ;
        RECT 1.795 2.695 2.005 2.985 ;
        RECT 3.475 2.695 3.685 2.985 ;
        RECT 0.435 0.445 0.645 0.735 ;
        RECT 1.820 0.660 1.980 2.695 ;
        RECT 2.240 2.125 2.400 2.450 ;
        RECT 2.635 2.265 2.845 2.555 ;
        RECT 3.500 2.330 3.660 2.695 ;
        RECT 2.215 1.835 2.425 2.125 ;
        RECT 2.660 0.660 2.820 2.265 ;
        RECT 5.500 2.125 5.660 3.270 ;
        RECT 6.735 2.695 6.945 2.985 ;
        RECT 3.475 1.305 3.685 1.595 ;
        RECT 5.475 1.835 5.685 2.125 ;
        RECT 6.760 2.050 6.920 2.695 ;
        RECT 7.180 2.125 7.340 3.280 ;
        RECT 7.675 2.265 7.885 2.555 ;
        RECT 5.475 1.305 5.685 1.595 ;
        RECT 3.500 0.660 3.660 1.305 ;
        RECT 5.500 0.660 5.660 1.305 ;
        RECT 5.920 0.735 6.080 2.000 ;
        RECT 7.155 1.835 7.365 2.125 ;
        RECT 6.340 1.165 6.500 1.260 ;
        RECT 6.315 0.875 6.525 1.165 ;
        RECT 5.895 0.445 6.105 0.735 ;
        RECT 6.340 0.660 6.500 0.875 ;
        RECT 7.180 0.660 7.340 1.835 ;
        RECT 7.700 0.500 7.860 2.265 ;
        RECT 8.515 0.875 8.725 1.165 ;
        RECT 8.540 0.500 8.700 0.875 ;
        RECT 9.060 0.735 9.220 3.180 ;
        RECT 9.455 2.695 9.665 2.985 ;
        RECT 9.480 1.850 9.640 2.695 ;
        RECT 10.320 2.125 10.480 2.320 ;
        RECT 10.295 1.835 10.505 2.125 ;
        RECT 10.740 1.165 10.900 3.180 ;
        RECT 11.835 2.695 12.045 2.985 ;
        RECT 9.035 0.445 9.245 0.735 ;
        RECT 10.715 0.875 10.925 1.165 ;
        RECT 11.860 1.820 12.020 2.695 ;
        RECT 12.675 2.695 12.885 2.985 ;
        RECT 11.860 1.165 12.020 1.620 ;
        RECT 12.700 1.550 12.860 2.695 ;
        RECT 11.835 0.875 12.045 1.165 ;
        RECT 10.740 0.500 10.900 0.875 ;
        RECT 14.380 1.165 14.540 2.000 ;
        RECT 14.355 0.875 14.565 1.165 ;
        RECT 15.220 0.735 15.380 2.000 ;
        RECT 16.875 1.835 17.085 2.125 ;
        RECT 16.900 1.400 17.060 1.835 ;
        RECT 17.670 1.830 17.970 2.130 ;
        RECT 15.195 0.445 15.405 0.735 ;
        RECT 17.740 0.735 17.900 1.620 ;
        RECT 17.715 0.445 17.925 0.735 ;
      LAYER Metal2 ;
        RECT 1.755 2.730 12.925 2.950 ;
        RECT 2.595 2.300 7.925 2.520 ;
        RECT 2.175 1.870 17.965 2.090 ;
        RECT 3.435 1.340 5.725 1.560 ;
        RECT 6.275 0.910 8.765 1.130 ;
        RECT 10.675 0.910 14.605 1.130 ;
        RECT 0.395 0.480 6.145 0.700 ;
        RECT 8.995 0.480 17.965 0.700 ;
      LAYER Via1 ;
        RECT 1.800 2.740 2.000 2.940 ;
        RECT 3.480 2.740 3.680 2.940 ;
        RECT 2.640 2.310 2.840 2.510 ;
        RECT 6.740 2.740 6.940 2.940 ;
        RECT 2.220 1.880 2.420 2.080 ;
        RECT 0.860 0.920 1.060 1.120 ;
        RECT 0.440 0.490 0.640 0.690 ;
        RECT 3.480 1.350 3.680 1.550 ;
        RECT 3.060 0.920 3.260 1.120 ;
        RECT 5.480 1.880 5.680 2.080 ;
        RECT 7.680 2.310 7.880 2.510 ;
        RECT 7.160 1.880 7.360 2.080 ;
        RECT 5.480 1.350 5.680 1.550 ;
        RECT 4.220 0.920 4.420 1.120 ;
        RECT 6.320 0.920 6.520 1.120 ;
        RECT 5.900 0.490 6.100 0.690 ;
        RECT 9.460 2.740 9.660 2.940 ;
        RECT 8.520 0.920 8.720 1.120 ;
        RECT 10.300 1.880 10.500 2.080 ;
        RECT 11.840 2.740 12.040 2.940 ;
        RECT 11.420 2.310 11.620 2.510 ;
        RECT 9.040 0.490 9.240 0.690 ;
        RECT 10.720 0.920 10.920 1.120 ;
        RECT 12.680 2.740 12.880 2.940 ;
        RECT 13.100 2.310 13.300 2.510 ;
        RECT 13.940 2.310 14.140 2.510 ;
        RECT 16.040 2.310 16.240 2.510 ;
        RECT 13.520 1.350 13.720 1.550 ;
        RECT 11.840 0.920 12.040 1.120 ;
        RECT 14.360 0.920 14.560 1.120 ;
        RECT 16.880 1.880 17.080 2.080 ;
        RECT 17.720 1.880 17.920 2.080 ;
        RECT 15.620 1.350 15.820 1.550 ;
        RECT 16.460 1.350 16.660 1.550 ;
        RECT 15.200 0.490 15.400 0.690 ;
        RECT 18.140 1.350 18.340 1.550 ;
        RECT 17.720 0.490 17.920 0.690 ;
  END
END ox_saff_1
END LIBRARY
