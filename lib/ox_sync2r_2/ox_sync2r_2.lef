VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_sync2r_2
  CLASS CORE ;
  FOREIGN ox_sync2r_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.551200 ;
    PORT
      LAYER Metal1 ;
        RECT 5.800 2.520 5.960 3.100 ;
        RECT 5.775 3.100 5.985 3.125 ;
        RECT 5.775 2.835 5.800 3.100 ;
        RECT 5.960 2.835 5.985 3.100 ;
        RECT 5.730 2.220 6.030 2.520 ;
        RECT 9.610 1.740 9.910 2.040 ;
        RECT 20.175 2.835 20.385 3.125 ;
        RECT 20.200 2.520 20.360 2.835 ;
        RECT 20.130 2.220 20.430 2.520 ;
        RECT 24.010 1.740 24.310 2.040 ;
      LAYER Metal2 ;
        RECT 5.735 2.870 6.025 3.370 ;
        RECT 20.135 2.870 20.425 3.370 ;
        RECT 9.615 1.780 9.905 2.280 ;
        RECT 24.015 1.780 24.305 2.280 ;
      LAYER Metal3 ;
        RECT 5.770 3.340 20.390 3.560 ;
        RECT 5.770 3.090 5.990 3.340 ;
        RECT 20.170 3.090 20.390 3.340 ;
        RECT 5.735 2.870 9.870 3.090 ;
        RECT 9.650 2.000 9.870 2.870 ;
        RECT 20.135 2.870 24.270 3.090 ;
        RECT 9.615 1.780 9.905 2.000 ;
        RECT 24.050 2.000 24.270 2.870 ;
        RECT 24.015 1.780 24.305 2.000 ;
    END
  END RESET_B
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.535300 ;
    PORT
      LAYER Metal1 ;
        RECT 2.380 0.700 2.540 3.100 ;
        RECT 2.380 3.100 2.540 3.280 ;
        RECT 2.380 0.560 2.540 0.700 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.275600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 0.550 1.600 1.310 ;
        RECT 1.440 1.310 1.600 1.340 ;
        RECT 1.395 0.655 1.400 0.945 ;
        RECT 1.600 0.655 1.605 0.945 ;
        RECT 15.840 1.310 16.000 1.340 ;
        RECT 15.800 0.945 16.000 1.310 ;
        RECT 15.795 0.655 16.005 0.945 ;
        RECT 15.800 0.550 16.000 0.655 ;
      LAYER Metal2 ;
        RECT 1.355 0.410 1.645 0.910 ;
        RECT 15.755 0.410 16.045 0.910 ;
      LAYER Metal3 ;
        RECT 1.355 0.690 16.045 0.910 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.176200 ;
    PORT
      LAYER Metal1 ;
        RECT 26.320 0.700 26.480 3.100 ;
        RECT 26.320 3.100 26.480 3.210 ;
        RECT 26.320 0.550 26.480 0.700 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 28.800 0.220 ;
        RECT 1.020 0.220 1.180 0.820 ;
        RECT 4.540 0.220 4.700 0.820 ;
        RECT 10.100 0.220 10.260 0.820 ;
        RECT 10.620 0.220 10.780 1.150 ;
        RECT 12.760 0.220 12.920 1.150 ;
        RECT 15.420 0.220 15.580 0.820 ;
        RECT 18.940 0.220 19.100 0.820 ;
        RECT 24.500 0.220 24.660 0.820 ;
        RECT 25.020 0.220 25.180 1.150 ;
        RECT 27.160 0.220 27.320 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 28.800 4.000 ;
        RECT 1.020 2.680 1.180 3.560 ;
        RECT 4.540 2.680 4.700 3.560 ;
        RECT 6.220 2.680 6.380 3.560 ;
        RECT 9.260 2.680 9.420 3.560 ;
        RECT 10.620 2.270 10.780 3.560 ;
        RECT 12.760 2.270 12.920 3.560 ;
        RECT 15.420 2.680 15.580 3.560 ;
        RECT 18.940 2.680 19.100 3.560 ;
        RECT 20.620 2.680 20.780 3.560 ;
        RECT 23.660 2.680 23.820 3.560 ;
        RECT 25.020 2.270 25.180 3.560 ;
        RECT 27.160 2.270 27.320 3.560 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.180 2.035 0.340 3.280 ;
        RECT 1.860 2.515 2.020 3.280 ;
        RECT 3.220 3.125 3.380 3.280 ;
        RECT 3.195 2.835 3.405 3.125 ;
        RECT 1.835 2.225 2.045 2.515 ;
        RECT 0.155 1.745 0.365 2.035 ;
        RECT 0.180 0.560 0.340 1.745 ;
        RECT 0.530 1.260 0.830 1.560 ;
        RECT 1.860 1.555 2.020 2.225 ;
        RECT 2.730 1.740 3.030 2.040 ;
        RECT 1.835 1.265 2.045 1.555 ;
        RECT 1.860 0.560 2.020 1.265 ;
        RECT 2.730 1.260 3.030 1.560 ;
        RECT 3.220 0.560 3.380 2.835 ;
        RECT 4.935 2.835 5.145 3.125 ;
        RECT 4.960 2.520 5.120 2.835 ;
        RECT 3.570 2.220 3.870 2.520 ;
        RECT 4.890 2.220 5.190 2.520 ;
        RECT 3.570 1.740 3.870 2.040 ;
        RECT 5.380 1.680 5.540 3.280 ;
        RECT 5.380 1.520 6.380 1.680 ;
        RECT 4.050 1.040 4.350 1.340 ;
        RECT 4.120 0.835 4.280 1.040 ;
        RECT 6.220 0.835 6.380 1.520 ;
        RECT 6.740 0.835 6.900 3.280 ;
        RECT 7.580 3.125 7.740 3.280 ;
        RECT 7.555 2.835 7.765 3.125 ;
        RECT 7.090 2.220 7.390 2.520 ;
        RECT 7.090 1.740 7.390 2.040 ;
        RECT 4.095 0.545 4.305 0.835 ;
        RECT 6.195 0.545 6.405 0.835 ;
        RECT 6.715 0.545 6.925 0.835 ;
        RECT 7.580 0.560 7.740 2.835 ;
        RECT 8.420 2.500 8.580 3.280 ;
        RECT 10.100 2.500 10.260 3.280 ;
        RECT 8.420 2.340 10.260 2.500 ;
        RECT 11.015 2.835 11.225 3.125 ;
        RECT 7.930 1.740 8.230 2.040 ;
        RECT 7.930 1.260 8.230 1.560 ;
        RECT 8.770 1.500 9.070 1.800 ;
        RECT 11.040 1.750 11.200 2.835 ;
        RECT 11.920 2.145 12.080 3.210 ;
        RECT 12.315 2.835 12.525 3.125 ;
        RECT 11.895 1.855 12.105 2.145 ;
        RECT 8.840 0.835 9.000 1.500 ;
        RECT 10.970 1.450 11.270 1.750 ;
        RECT 8.815 0.545 9.025 0.835 ;
        RECT 11.920 0.550 12.080 1.855 ;
        RECT 12.340 1.750 12.500 2.835 ;
        RECT 13.155 2.835 13.365 3.125 ;
        RECT 13.180 1.750 13.340 2.835 ;
        RECT 12.270 1.450 12.570 1.750 ;
        RECT 13.110 1.450 13.410 1.750 ;
        RECT 13.600 0.835 13.760 3.280 ;
        RECT 14.580 2.035 14.740 3.280 ;
        RECT 16.260 2.515 16.420 3.280 ;
        RECT 16.780 2.995 16.940 3.280 ;
        RECT 17.620 3.125 17.780 3.280 ;
        RECT 16.755 2.705 16.965 2.995 ;
        RECT 17.595 2.835 17.805 3.125 ;
        RECT 16.235 2.225 16.445 2.515 ;
        RECT 14.555 1.745 14.765 2.035 ;
        RECT 13.575 0.545 13.785 0.835 ;
        RECT 14.580 0.560 14.740 1.745 ;
        RECT 14.930 1.260 15.230 1.560 ;
        RECT 16.260 1.555 16.420 2.225 ;
        RECT 16.235 1.265 16.445 1.555 ;
        RECT 16.260 0.560 16.420 1.265 ;
        RECT 16.780 0.560 16.940 2.705 ;
        RECT 17.130 1.740 17.430 2.040 ;
        RECT 17.130 1.260 17.430 1.560 ;
        RECT 17.620 0.560 17.780 2.835 ;
        RECT 19.335 2.835 19.545 3.125 ;
        RECT 19.360 2.520 19.520 2.835 ;
        RECT 17.970 2.220 18.270 2.520 ;
        RECT 19.290 2.220 19.590 2.520 ;
        RECT 17.970 1.740 18.270 2.040 ;
        RECT 19.780 1.680 19.940 3.280 ;
        RECT 19.780 1.520 20.780 1.680 ;
        RECT 18.450 1.040 18.750 1.340 ;
        RECT 18.520 0.835 18.680 1.040 ;
        RECT 20.620 0.835 20.780 1.520 ;
        RECT 21.140 0.835 21.300 3.280 ;
        RECT 21.980 3.125 22.140 3.280 ;
        RECT 21.955 2.835 22.165 3.125 ;
        RECT 21.490 2.220 21.790 2.520 ;
        RECT 21.490 1.740 21.790 2.040 ;
        RECT 18.495 0.545 18.705 0.835 ;
        RECT 20.595 0.545 20.805 0.835 ;
        RECT 21.115 0.545 21.325 0.835 ;
        RECT 21.980 0.560 22.140 2.835 ;
        RECT 22.820 2.500 22.980 3.280 ;
        RECT 24.500 2.500 24.660 3.280 ;
        RECT 22.820 2.340 24.660 2.500 ;
        RECT 25.415 2.835 25.625 3.125 ;
        RECT 26.715 2.835 26.925 3.125 ;
        RECT 22.330 1.740 22.630 2.040 ;
        RECT 22.330 1.260 22.630 1.560 ;
        RECT 23.170 1.500 23.470 1.800 ;
        RECT 25.440 1.750 25.600 2.835 ;
        RECT 26.740 1.750 26.900 2.835 ;
        RECT 27.555 2.835 27.765 3.125 ;
        RECT 27.580 1.750 27.740 2.835 ;
        RECT 23.240 0.835 23.400 1.500 ;
        RECT 25.370 1.450 25.670 1.750 ;
        RECT 26.670 1.450 26.970 1.750 ;
        RECT 27.510 1.450 27.810 1.750 ;
        RECT 23.215 0.545 23.425 0.835 ;
        RECT 28.000 0.835 28.160 3.280 ;
        RECT 27.975 0.545 28.185 0.835 ;
      LAYER Metal2 ;
        RECT 3.155 2.870 5.185 3.090 ;
        RECT 7.515 2.870 13.405 3.090 ;
        RECT 16.715 2.740 17.005 3.240 ;
        RECT 17.555 2.870 19.585 3.090 ;
        RECT 21.915 2.870 27.805 3.090 ;
        RECT 1.795 2.260 7.385 2.480 ;
        RECT 0.115 1.780 8.225 2.000 ;
        RECT 11.855 1.890 12.145 2.390 ;
        RECT 16.195 2.260 21.785 2.480 ;
        RECT 14.515 1.780 22.625 2.000 ;
        RECT 0.535 1.300 8.225 1.520 ;
        RECT 14.935 1.300 22.625 1.520 ;
        RECT 4.055 0.580 6.965 0.800 ;
        RECT 8.775 0.580 13.825 0.800 ;
        RECT 18.455 0.580 21.365 0.800 ;
        RECT 23.175 0.580 28.225 0.800 ;
      LAYER Metal3 ;
        RECT 16.715 2.740 17.005 2.960 ;
        RECT 16.750 2.110 16.970 2.740 ;
        RECT 11.855 1.890 16.970 2.110 ;
      LAYER Via1 ;
        RECT 3.200 2.880 3.400 3.080 ;
        RECT 1.840 2.270 2.040 2.470 ;
        RECT 0.160 1.790 0.360 1.990 ;
        RECT 0.580 1.310 0.780 1.510 ;
        RECT 1.840 1.310 2.040 1.510 ;
        RECT 1.400 0.700 1.600 0.900 ;
        RECT 2.780 1.790 2.980 1.990 ;
        RECT 2.780 1.310 2.980 1.510 ;
        RECT 4.940 2.880 5.140 3.080 ;
        RECT 5.780 2.880 5.980 3.080 ;
        RECT 3.620 2.270 3.820 2.470 ;
        RECT 3.620 1.790 3.820 1.990 ;
        RECT 7.560 2.880 7.760 3.080 ;
        RECT 7.140 2.270 7.340 2.470 ;
        RECT 7.140 1.790 7.340 1.990 ;
        RECT 4.100 0.590 4.300 0.790 ;
        RECT 6.200 0.590 6.400 0.790 ;
        RECT 6.720 0.590 6.920 0.790 ;
        RECT 11.020 2.880 11.220 3.080 ;
        RECT 7.980 1.790 8.180 1.990 ;
        RECT 9.660 1.790 9.860 1.990 ;
        RECT 12.320 2.880 12.520 3.080 ;
        RECT 11.900 1.900 12.100 2.100 ;
        RECT 7.980 1.310 8.180 1.510 ;
        RECT 8.820 0.590 9.020 0.790 ;
        RECT 13.160 2.880 13.360 3.080 ;
        RECT 16.760 2.750 16.960 2.950 ;
        RECT 17.600 2.880 17.800 3.080 ;
        RECT 16.240 2.270 16.440 2.470 ;
        RECT 14.560 1.790 14.760 1.990 ;
        RECT 13.580 0.590 13.780 0.790 ;
        RECT 14.980 1.310 15.180 1.510 ;
        RECT 16.240 1.310 16.440 1.510 ;
        RECT 15.800 0.700 16.000 0.900 ;
        RECT 17.180 1.790 17.380 1.990 ;
        RECT 17.180 1.310 17.380 1.510 ;
        RECT 19.340 2.880 19.540 3.080 ;
        RECT 20.180 2.880 20.380 3.080 ;
        RECT 18.020 2.270 18.220 2.470 ;
        RECT 18.020 1.790 18.220 1.990 ;
        RECT 21.960 2.880 22.160 3.080 ;
        RECT 21.540 2.270 21.740 2.470 ;
        RECT 21.540 1.790 21.740 1.990 ;
        RECT 18.500 0.590 18.700 0.790 ;
        RECT 20.600 0.590 20.800 0.790 ;
        RECT 21.120 0.590 21.320 0.790 ;
        RECT 25.420 2.880 25.620 3.080 ;
        RECT 22.380 1.790 22.580 1.990 ;
        RECT 24.060 1.790 24.260 1.990 ;
        RECT 26.720 2.880 26.920 3.080 ;
        RECT 22.380 1.310 22.580 1.510 ;
        RECT 23.220 0.590 23.420 0.790 ;
        RECT 27.560 2.880 27.760 3.080 ;
        RECT 27.980 0.590 28.180 0.790 ;
      LAYER Via2 ;
        RECT 5.780 2.880 5.980 3.080 ;
        RECT 16.760 2.750 16.960 2.950 ;
        RECT 20.180 2.880 20.380 3.080 ;
        RECT 9.660 1.790 9.860 1.990 ;
        RECT 11.900 1.900 12.100 2.100 ;
        RECT 24.060 1.790 24.260 1.990 ;
        RECT 1.400 0.700 1.600 0.900 ;
        RECT 15.800 0.700 16.000 0.900 ;
  END
END ox_sync2r_2
END LIBRARY
