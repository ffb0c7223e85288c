VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_sync3_1
  CLASS CORE ;
  FOREIGN ox_sync3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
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
    ANTENNAGATEAREA 0.413400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 0.550 1.600 1.310 ;
        RECT 1.440 1.310 1.600 1.340 ;
        RECT 1.395 0.655 1.400 0.945 ;
        RECT 1.600 0.655 1.605 0.945 ;
        RECT 11.520 1.310 11.680 1.340 ;
        RECT 11.480 0.945 11.680 1.310 ;
        RECT 11.475 0.655 11.685 0.945 ;
        RECT 11.480 0.550 11.680 0.655 ;
        RECT 21.600 1.310 21.760 1.340 ;
        RECT 21.560 0.945 21.760 1.310 ;
        RECT 21.555 0.655 21.765 0.945 ;
        RECT 21.560 0.550 21.760 0.655 ;
      LAYER Metal2 ;
        RECT 1.355 0.410 1.645 0.910 ;
        RECT 11.435 0.410 11.725 0.910 ;
        RECT 21.515 0.410 21.805 0.910 ;
      LAYER Metal3 ;
        RECT 1.355 0.690 21.805 0.910 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.939300 ;
    PORT
      LAYER Metal1 ;
        RECT 28.220 0.700 28.380 3.100 ;
        RECT 28.220 3.100 28.380 3.210 ;
        RECT 28.220 0.550 28.380 0.700 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 30.240 0.220 ;
        RECT 1.020 0.220 1.180 0.820 ;
        RECT 4.540 0.220 4.700 0.820 ;
        RECT 7.540 0.220 7.700 0.820 ;
        RECT 8.900 0.220 9.060 1.150 ;
        RECT 11.100 0.220 11.260 0.820 ;
        RECT 14.620 0.220 14.780 0.820 ;
        RECT 17.620 0.220 17.780 0.820 ;
        RECT 18.980 0.220 19.140 1.150 ;
        RECT 21.180 0.220 21.340 0.820 ;
        RECT 24.700 0.220 24.860 0.820 ;
        RECT 27.700 0.220 27.860 0.820 ;
        RECT 29.060 0.220 29.220 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 30.240 4.000 ;
        RECT 1.020 2.680 1.180 3.560 ;
        RECT 4.540 2.680 4.700 3.560 ;
        RECT 7.540 2.680 7.700 3.560 ;
        RECT 8.900 2.270 9.060 3.560 ;
        RECT 11.100 2.680 11.260 3.560 ;
        RECT 14.620 2.680 14.780 3.560 ;
        RECT 17.620 2.680 17.780 3.560 ;
        RECT 18.980 2.270 19.140 3.560 ;
        RECT 21.180 2.680 21.340 3.560 ;
        RECT 24.700 2.680 24.860 3.560 ;
        RECT 27.700 2.680 27.860 3.560 ;
        RECT 29.060 2.270 29.220 3.560 ;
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
        RECT 4.050 1.040 4.350 1.340 ;
        RECT 4.120 0.835 4.280 1.040 ;
        RECT 5.380 0.835 5.540 3.280 ;
        RECT 6.220 3.125 6.380 3.280 ;
        RECT 6.195 2.835 6.405 3.125 ;
        RECT 5.730 2.220 6.030 2.520 ;
        RECT 5.730 1.740 6.030 2.040 ;
        RECT 4.095 0.545 4.305 0.835 ;
        RECT 5.355 0.545 5.565 0.835 ;
        RECT 6.220 0.560 6.380 2.835 ;
        RECT 8.060 2.145 8.220 3.210 ;
        RECT 8.455 2.835 8.665 3.125 ;
        RECT 6.570 1.740 6.870 2.040 ;
        RECT 8.035 1.855 8.245 2.145 ;
        RECT 6.570 1.260 6.870 1.560 ;
        RECT 7.050 1.500 7.350 1.800 ;
        RECT 7.120 0.835 7.280 1.500 ;
        RECT 7.095 0.545 7.305 0.835 ;
        RECT 8.060 0.550 8.220 1.855 ;
        RECT 8.480 1.750 8.640 2.835 ;
        RECT 9.295 2.835 9.505 3.125 ;
        RECT 9.320 1.750 9.480 2.835 ;
        RECT 8.410 1.450 8.710 1.750 ;
        RECT 9.250 1.450 9.550 1.750 ;
        RECT 9.740 0.835 9.900 3.280 ;
        RECT 10.260 2.035 10.420 3.280 ;
        RECT 11.940 2.515 12.100 3.280 ;
        RECT 12.460 2.995 12.620 3.280 ;
        RECT 13.300 3.125 13.460 3.280 ;
        RECT 12.435 2.705 12.645 2.995 ;
        RECT 13.275 2.835 13.485 3.125 ;
        RECT 11.915 2.225 12.125 2.515 ;
        RECT 10.235 1.745 10.445 2.035 ;
        RECT 9.715 0.545 9.925 0.835 ;
        RECT 10.260 0.560 10.420 1.745 ;
        RECT 10.610 1.260 10.910 1.560 ;
        RECT 11.940 1.555 12.100 2.225 ;
        RECT 11.915 1.265 12.125 1.555 ;
        RECT 11.940 0.560 12.100 1.265 ;
        RECT 12.460 0.560 12.620 2.705 ;
        RECT 12.810 1.740 13.110 2.040 ;
        RECT 12.810 1.260 13.110 1.560 ;
        RECT 13.300 0.560 13.460 2.835 ;
        RECT 15.015 2.835 15.225 3.125 ;
        RECT 15.040 2.520 15.200 2.835 ;
        RECT 13.650 2.220 13.950 2.520 ;
        RECT 14.970 2.220 15.270 2.520 ;
        RECT 13.650 1.740 13.950 2.040 ;
        RECT 14.130 1.040 14.430 1.340 ;
        RECT 14.200 0.835 14.360 1.040 ;
        RECT 15.460 0.835 15.620 3.280 ;
        RECT 16.300 3.125 16.460 3.280 ;
        RECT 16.275 2.835 16.485 3.125 ;
        RECT 15.810 2.220 16.110 2.520 ;
        RECT 15.810 1.740 16.110 2.040 ;
        RECT 14.175 0.545 14.385 0.835 ;
        RECT 15.435 0.545 15.645 0.835 ;
        RECT 16.300 0.560 16.460 2.835 ;
        RECT 18.140 2.145 18.300 3.210 ;
        RECT 18.535 2.835 18.745 3.125 ;
        RECT 16.650 1.740 16.950 2.040 ;
        RECT 18.115 1.855 18.325 2.145 ;
        RECT 16.650 1.260 16.950 1.560 ;
        RECT 17.130 1.500 17.430 1.800 ;
        RECT 17.200 0.835 17.360 1.500 ;
        RECT 17.175 0.545 17.385 0.835 ;
        RECT 18.140 0.550 18.300 1.855 ;
        RECT 18.560 1.750 18.720 2.835 ;
        RECT 19.375 2.835 19.585 3.125 ;
        RECT 19.400 1.750 19.560 2.835 ;
        RECT 18.490 1.450 18.790 1.750 ;
        RECT 19.330 1.450 19.630 1.750 ;
        RECT 19.820 0.835 19.980 3.280 ;
        RECT 20.340 2.035 20.500 3.280 ;
        RECT 22.020 2.515 22.180 3.280 ;
        RECT 22.540 2.995 22.700 3.280 ;
        RECT 23.380 3.125 23.540 3.280 ;
        RECT 22.515 2.705 22.725 2.995 ;
        RECT 23.355 2.835 23.565 3.125 ;
        RECT 21.995 2.225 22.205 2.515 ;
        RECT 20.315 1.745 20.525 2.035 ;
        RECT 19.795 0.545 20.005 0.835 ;
        RECT 20.340 0.560 20.500 1.745 ;
        RECT 20.690 1.260 20.990 1.560 ;
        RECT 22.020 1.555 22.180 2.225 ;
        RECT 21.995 1.265 22.205 1.555 ;
        RECT 22.020 0.560 22.180 1.265 ;
        RECT 22.540 0.560 22.700 2.705 ;
        RECT 22.890 1.740 23.190 2.040 ;
        RECT 22.890 1.260 23.190 1.560 ;
        RECT 23.380 0.560 23.540 2.835 ;
        RECT 25.095 2.835 25.305 3.125 ;
        RECT 25.120 2.520 25.280 2.835 ;
        RECT 23.730 2.220 24.030 2.520 ;
        RECT 25.050 2.220 25.350 2.520 ;
        RECT 23.730 1.740 24.030 2.040 ;
        RECT 24.210 1.040 24.510 1.340 ;
        RECT 24.280 0.835 24.440 1.040 ;
        RECT 25.540 0.835 25.700 3.280 ;
        RECT 26.380 3.125 26.540 3.280 ;
        RECT 26.355 2.835 26.565 3.125 ;
        RECT 25.890 2.220 26.190 2.520 ;
        RECT 25.890 1.740 26.190 2.040 ;
        RECT 24.255 0.545 24.465 0.835 ;
        RECT 25.515 0.545 25.725 0.835 ;
        RECT 26.380 0.560 26.540 2.835 ;
        RECT 28.615 2.835 28.825 3.125 ;
        RECT 26.730 1.740 27.030 2.040 ;
        RECT 26.730 1.260 27.030 1.560 ;
        RECT 27.210 1.500 27.510 1.800 ;
        RECT 28.640 1.750 28.800 2.835 ;
        RECT 29.455 2.835 29.665 3.125 ;
        RECT 29.480 1.750 29.640 2.835 ;
        RECT 27.280 0.835 27.440 1.500 ;
        RECT 28.570 1.450 28.870 1.750 ;
        RECT 29.410 1.450 29.710 1.750 ;
        RECT 27.255 0.545 27.465 0.835 ;
        RECT 29.900 0.835 30.060 3.280 ;
        RECT 29.875 0.545 30.085 0.835 ;
      LAYER Metal2 ;
        RECT 3.155 2.870 5.185 3.090 ;
        RECT 6.155 2.870 9.545 3.090 ;
        RECT 12.395 2.740 12.685 3.240 ;
        RECT 13.235 2.870 15.265 3.090 ;
        RECT 16.235 2.870 19.625 3.090 ;
        RECT 22.475 2.740 22.765 3.240 ;
        RECT 23.315 2.870 25.345 3.090 ;
        RECT 26.315 2.870 29.705 3.090 ;
        RECT 1.795 2.260 6.025 2.480 ;
        RECT 0.115 1.780 6.865 2.000 ;
        RECT 7.995 1.890 8.285 2.390 ;
        RECT 11.875 2.260 16.105 2.480 ;
        RECT 10.195 1.780 16.945 2.000 ;
        RECT 18.075 1.890 18.365 2.390 ;
        RECT 21.955 2.260 26.185 2.480 ;
        RECT 20.275 1.780 27.025 2.000 ;
        RECT 0.535 1.300 6.865 1.520 ;
        RECT 10.615 1.300 16.945 1.520 ;
        RECT 20.695 1.300 27.025 1.520 ;
        RECT 4.055 0.580 5.605 0.800 ;
        RECT 7.055 0.580 9.965 0.800 ;
        RECT 14.135 0.580 15.685 0.800 ;
        RECT 17.135 0.580 20.045 0.800 ;
        RECT 24.215 0.580 25.765 0.800 ;
        RECT 27.215 0.580 30.125 0.800 ;
      LAYER Metal3 ;
        RECT 12.395 2.740 12.685 2.960 ;
        RECT 22.475 2.740 22.765 2.960 ;
        RECT 12.430 2.110 12.650 2.740 ;
        RECT 22.510 2.110 22.730 2.740 ;
        RECT 7.995 1.890 12.650 2.110 ;
        RECT 18.075 1.890 22.730 2.110 ;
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
        RECT 6.200 2.880 6.400 3.080 ;
        RECT 3.620 2.270 3.820 2.470 ;
        RECT 3.620 1.790 3.820 1.990 ;
        RECT 5.780 2.270 5.980 2.470 ;
        RECT 5.780 1.790 5.980 1.990 ;
        RECT 4.100 0.590 4.300 0.790 ;
        RECT 5.360 0.590 5.560 0.790 ;
        RECT 8.460 2.880 8.660 3.080 ;
        RECT 6.620 1.790 6.820 1.990 ;
        RECT 8.040 1.900 8.240 2.100 ;
        RECT 6.620 1.310 6.820 1.510 ;
        RECT 9.300 2.880 9.500 3.080 ;
        RECT 7.100 0.590 7.300 0.790 ;
        RECT 12.440 2.750 12.640 2.950 ;
        RECT 13.280 2.880 13.480 3.080 ;
        RECT 11.920 2.270 12.120 2.470 ;
        RECT 10.240 1.790 10.440 1.990 ;
        RECT 9.720 0.590 9.920 0.790 ;
        RECT 10.660 1.310 10.860 1.510 ;
        RECT 11.920 1.310 12.120 1.510 ;
        RECT 11.480 0.700 11.680 0.900 ;
        RECT 12.860 1.790 13.060 1.990 ;
        RECT 12.860 1.310 13.060 1.510 ;
        RECT 15.020 2.880 15.220 3.080 ;
        RECT 16.280 2.880 16.480 3.080 ;
        RECT 13.700 2.270 13.900 2.470 ;
        RECT 13.700 1.790 13.900 1.990 ;
        RECT 15.860 2.270 16.060 2.470 ;
        RECT 15.860 1.790 16.060 1.990 ;
        RECT 14.180 0.590 14.380 0.790 ;
        RECT 15.440 0.590 15.640 0.790 ;
        RECT 18.540 2.880 18.740 3.080 ;
        RECT 16.700 1.790 16.900 1.990 ;
        RECT 18.120 1.900 18.320 2.100 ;
        RECT 16.700 1.310 16.900 1.510 ;
        RECT 19.380 2.880 19.580 3.080 ;
        RECT 17.180 0.590 17.380 0.790 ;
        RECT 22.520 2.750 22.720 2.950 ;
        RECT 23.360 2.880 23.560 3.080 ;
        RECT 22.000 2.270 22.200 2.470 ;
        RECT 20.320 1.790 20.520 1.990 ;
        RECT 19.800 0.590 20.000 0.790 ;
        RECT 20.740 1.310 20.940 1.510 ;
        RECT 22.000 1.310 22.200 1.510 ;
        RECT 21.560 0.700 21.760 0.900 ;
        RECT 22.940 1.790 23.140 1.990 ;
        RECT 22.940 1.310 23.140 1.510 ;
        RECT 25.100 2.880 25.300 3.080 ;
        RECT 26.360 2.880 26.560 3.080 ;
        RECT 23.780 2.270 23.980 2.470 ;
        RECT 23.780 1.790 23.980 1.990 ;
        RECT 25.940 2.270 26.140 2.470 ;
        RECT 25.940 1.790 26.140 1.990 ;
        RECT 24.260 0.590 24.460 0.790 ;
        RECT 25.520 0.590 25.720 0.790 ;
        RECT 28.620 2.880 28.820 3.080 ;
        RECT 26.780 1.790 26.980 1.990 ;
        RECT 26.780 1.310 26.980 1.510 ;
        RECT 29.460 2.880 29.660 3.080 ;
        RECT 27.260 0.590 27.460 0.790 ;
        RECT 29.880 0.590 30.080 0.790 ;
      LAYER Via2 ;
        RECT 12.440 2.750 12.640 2.950 ;
        RECT 22.520 2.750 22.720 2.950 ;
        RECT 8.040 1.900 8.240 2.100 ;
        RECT 18.120 1.900 18.320 2.100 ;
        RECT 1.400 0.700 1.600 0.900 ;
        RECT 11.480 0.700 11.680 0.900 ;
        RECT 21.560 0.700 21.760 0.900 ;
  END
END ox_sync3_1
END LIBRARY
