VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_stffse_2
  CLASS CORE ;
  FOREIGN ox_stffse_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.520 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.543400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 0.550 1.040 1.300 ;
        RECT 0.810 1.300 1.110 1.600 ;
        RECT 6.640 1.595 6.800 1.930 ;
        RECT 6.615 1.305 6.825 1.595 ;
        RECT 14.330 1.300 14.630 1.600 ;
        RECT 15.650 1.300 15.950 1.600 ;
      LAYER Metal2 ;
        RECT 0.815 1.340 15.945 1.560 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.124800 ;
    PORT
      LAYER Metal1 ;
        RECT 10.520 0.550 10.680 1.700 ;
        RECT 10.450 1.700 10.750 2.000 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.184000 ;
    PORT
      LAYER Metal1 ;
        RECT 18.640 0.700 18.800 3.100 ;
        RECT 18.640 3.100 18.800 3.210 ;
        RECT 18.640 0.660 18.800 0.700 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.142400 ;
    PORT
      LAYER Metal1 ;
        RECT 22.000 0.700 22.160 3.100 ;
        RECT 22.000 3.100 22.160 3.210 ;
        RECT 22.000 0.660 22.160 0.700 ;
    END
  END Q_N
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 23.520 0.220 ;
        RECT 1.300 0.220 1.460 0.820 ;
        RECT 3.500 0.220 3.660 0.760 ;
        RECT 5.700 0.220 5.860 0.820 ;
        RECT 7.060 0.220 7.220 1.260 ;
        RECT 9.260 0.220 9.420 1.260 ;
        RECT 12.620 0.220 12.780 0.820 ;
        RECT 15.300 0.220 15.460 0.760 ;
        RECT 17.460 0.220 17.620 1.260 ;
        RECT 19.480 0.220 19.640 1.260 ;
        RECT 20.840 0.220 21.000 1.260 ;
        RECT 22.840 0.220 23.000 1.260 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 23.520 4.000 ;
        RECT 1.300 2.680 1.460 3.560 ;
        RECT 3.500 2.960 3.660 3.560 ;
        RECT 5.700 2.580 5.860 3.560 ;
        RECT 7.900 2.230 8.060 3.560 ;
        RECT 9.260 2.960 9.420 3.560 ;
        RECT 11.780 3.020 11.940 3.560 ;
        RECT 12.620 2.580 12.780 3.560 ;
        RECT 15.300 2.230 15.460 3.560 ;
        RECT 17.460 2.270 17.620 3.560 ;
        RECT 19.480 2.270 19.640 3.560 ;
        RECT 20.840 2.270 21.000 3.560 ;
        RECT 22.840 2.270 23.000 3.560 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.460 2.180 0.620 3.280 ;
        RECT 2.140 2.985 2.300 3.220 ;
        RECT 2.115 2.695 2.325 2.985 ;
        RECT 1.650 2.180 1.950 2.250 ;
        RECT 0.460 2.020 1.950 2.180 ;
        RECT 0.460 0.560 0.620 2.020 ;
        RECT 1.650 1.950 1.950 2.020 ;
        RECT 2.140 0.500 2.300 2.695 ;
        RECT 2.660 2.060 2.820 3.220 ;
        RECT 3.055 2.695 3.265 2.985 ;
        RECT 4.340 2.985 4.500 3.220 ;
        RECT 4.315 2.695 4.525 2.985 ;
        RECT 3.080 2.300 3.240 2.695 ;
        RECT 3.850 2.060 4.150 2.130 ;
        RECT 2.660 1.900 4.150 2.060 ;
        RECT 2.660 0.500 2.820 1.900 ;
        RECT 3.850 1.830 4.150 1.900 ;
        RECT 4.340 0.500 4.500 2.695 ;
        RECT 4.860 0.735 5.020 3.180 ;
        RECT 5.255 2.695 5.465 2.985 ;
        RECT 5.280 2.020 5.440 2.695 ;
        RECT 6.220 2.125 6.380 3.170 ;
        RECT 7.060 2.985 7.220 3.170 ;
        RECT 7.035 2.695 7.245 2.985 ;
        RECT 7.060 2.230 7.220 2.695 ;
        RECT 7.455 2.265 7.665 2.555 ;
        RECT 6.195 1.835 6.405 2.125 ;
        RECT 6.220 1.165 6.380 1.835 ;
        RECT 7.480 1.630 7.640 2.265 ;
        RECT 8.740 2.985 8.900 3.170 ;
        RECT 8.715 2.695 8.925 2.985 ;
        RECT 10.100 3.160 10.260 3.220 ;
        RECT 10.940 3.160 11.100 3.280 ;
        RECT 10.100 3.000 11.100 3.160 ;
        RECT 8.740 2.230 8.900 2.695 ;
        RECT 10.100 2.650 10.260 3.000 ;
        RECT 10.940 2.555 11.100 3.000 ;
        RECT 10.915 2.265 11.125 2.555 ;
        RECT 13.015 2.265 13.225 2.555 ;
        RECT 6.195 0.875 6.405 1.165 ;
        RECT 4.835 0.445 5.045 0.735 ;
        RECT 6.220 0.560 6.380 0.875 ;
        RECT 8.320 0.735 8.480 1.930 ;
        RECT 9.610 1.830 9.910 2.130 ;
        RECT 8.740 1.165 8.900 1.260 ;
        RECT 8.715 0.875 8.925 1.165 ;
        RECT 8.295 0.445 8.505 0.735 ;
        RECT 8.740 0.660 8.900 0.875 ;
        RECT 10.940 0.660 11.100 2.265 ;
        RECT 12.130 1.830 12.430 2.130 ;
        RECT 13.040 2.020 13.200 2.265 ;
        RECT 11.290 1.280 11.590 1.350 ;
        RECT 13.460 1.280 13.620 3.180 ;
        RECT 13.980 2.985 14.140 3.280 ;
        RECT 13.955 2.695 14.165 2.985 ;
        RECT 11.290 1.165 13.620 1.280 ;
        RECT 11.290 1.120 13.645 1.165 ;
        RECT 11.290 1.050 11.590 1.120 ;
        RECT 13.435 0.875 13.645 1.120 ;
        RECT 13.460 0.560 13.620 0.875 ;
        RECT 13.980 0.500 14.140 2.695 ;
        RECT 14.810 2.260 15.110 2.560 ;
        RECT 16.620 2.985 16.780 3.170 ;
        RECT 16.595 2.695 16.805 2.985 ;
        RECT 14.330 1.830 14.630 2.130 ;
        RECT 16.175 1.960 16.385 2.125 ;
        RECT 16.130 1.660 16.430 1.960 ;
        RECT 16.620 0.560 16.780 2.695 ;
        RECT 17.855 2.695 18.065 2.985 ;
        RECT 19.035 2.695 19.245 2.985 ;
        RECT 17.880 1.700 18.040 2.695 ;
        RECT 19.060 1.700 19.220 2.695 ;
        RECT 20.000 2.555 20.160 3.280 ;
        RECT 20.395 2.695 20.605 2.985 ;
        RECT 19.975 2.265 20.185 2.555 ;
        RECT 20.000 1.930 20.160 2.265 ;
        RECT 20.420 2.150 20.580 2.695 ;
        RECT 22.395 2.265 22.605 2.555 ;
        RECT 21.190 1.930 21.490 2.000 ;
        RECT 20.000 1.770 21.490 1.930 ;
        RECT 16.970 1.020 17.270 1.600 ;
        RECT 17.015 0.875 17.225 1.020 ;
        RECT 20.000 0.560 20.160 1.770 ;
        RECT 21.190 1.700 21.490 1.770 ;
        RECT 22.420 1.700 22.580 2.265 ;
      LAYER Metal2 ;
        RECT 2.075 2.730 3.305 2.950 ;
        RECT 4.275 2.730 5.505 2.950 ;
        RECT 6.995 2.730 8.965 2.950 ;
        RECT 13.915 2.730 20.645 2.950 ;
        RECT 7.415 2.300 13.265 2.520 ;
        RECT 14.815 2.300 22.645 2.520 ;
        RECT 6.155 1.870 16.425 2.090 ;
        RECT 6.155 0.910 8.965 1.130 ;
        RECT 13.395 0.910 17.265 1.130 ;
        RECT 4.795 0.480 8.545 0.700 ;
      LAYER Via1 ;
        RECT 2.120 2.740 2.320 2.940 ;
        RECT 0.860 1.350 1.060 1.550 ;
        RECT 3.060 2.740 3.260 2.940 ;
        RECT 4.320 2.740 4.520 2.940 ;
        RECT 5.260 2.740 5.460 2.940 ;
        RECT 7.040 2.740 7.240 2.940 ;
        RECT 8.720 2.740 8.920 2.940 ;
        RECT 7.460 2.310 7.660 2.510 ;
        RECT 6.200 1.880 6.400 2.080 ;
        RECT 13.960 2.740 14.160 2.940 ;
        RECT 10.920 2.310 11.120 2.510 ;
        RECT 13.020 2.310 13.220 2.510 ;
        RECT 9.660 1.880 9.860 2.080 ;
        RECT 6.620 1.350 6.820 1.550 ;
        RECT 6.200 0.920 6.400 1.120 ;
        RECT 4.840 0.490 5.040 0.690 ;
        RECT 8.720 0.920 8.920 1.120 ;
        RECT 8.300 0.490 8.500 0.690 ;
        RECT 12.180 1.880 12.380 2.080 ;
        RECT 13.440 0.920 13.640 1.120 ;
        RECT 16.600 2.740 16.800 2.940 ;
        RECT 14.860 2.310 15.060 2.510 ;
        RECT 14.380 1.880 14.580 2.080 ;
        RECT 16.180 1.880 16.380 2.080 ;
        RECT 14.380 1.350 14.580 1.550 ;
        RECT 15.700 1.350 15.900 1.550 ;
        RECT 17.860 2.740 18.060 2.940 ;
        RECT 19.040 2.740 19.240 2.940 ;
        RECT 17.020 0.920 17.220 1.120 ;
        RECT 20.400 2.740 20.600 2.940 ;
        RECT 19.980 2.310 20.180 2.510 ;
        RECT 22.400 2.310 22.600 2.510 ;
  END
END ox_stffse_2
END LIBRARY
