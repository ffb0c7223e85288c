VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_sync3_2
  CLASS CORE ;
  FOREIGN ox_sync3_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 33.120 BY 3.780 ;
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
        RECT 12.480 1.310 12.640 1.340 ;
        RECT 12.440 0.945 12.640 1.310 ;
        RECT 12.435 0.655 12.645 0.945 ;
        RECT 12.440 0.550 12.640 0.655 ;
        RECT 23.520 1.310 23.680 1.340 ;
        RECT 23.480 0.945 23.680 1.310 ;
        RECT 23.475 0.655 23.685 0.945 ;
        RECT 23.480 0.550 23.680 0.655 ;
      LAYER Metal2 ;
        RECT 1.355 0.410 1.645 0.910 ;
        RECT 12.395 0.410 12.685 0.910 ;
        RECT 23.435 0.410 23.725 0.910 ;
      LAYER Metal3 ;
        RECT 1.355 0.690 23.725 0.910 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.655400 ;
    PORT
      LAYER Metal1 ;
        RECT 30.640 0.700 30.800 3.100 ;
        RECT 30.640 3.100 30.800 3.210 ;
        RECT 30.640 0.550 30.800 0.700 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 33.120 0.220 ;
        RECT 1.020 0.220 1.180 0.820 ;
        RECT 4.540 0.220 4.700 0.820 ;
        RECT 7.540 0.220 7.700 1.150 ;
        RECT 9.400 0.220 9.560 1.150 ;
        RECT 12.060 0.220 12.220 0.820 ;
        RECT 15.580 0.220 15.740 0.820 ;
        RECT 18.580 0.220 18.740 1.150 ;
        RECT 20.440 0.220 20.600 1.150 ;
        RECT 23.100 0.220 23.260 0.820 ;
        RECT 26.620 0.220 26.780 0.820 ;
        RECT 29.620 0.220 29.780 1.150 ;
        RECT 31.480 0.220 31.640 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 33.120 4.000 ;
        RECT 1.020 2.680 1.180 3.560 ;
        RECT 4.540 2.680 4.700 3.560 ;
        RECT 7.540 2.270 7.700 3.560 ;
        RECT 9.400 2.270 9.560 3.560 ;
        RECT 12.060 2.680 12.220 3.560 ;
        RECT 15.580 2.680 15.740 3.560 ;
        RECT 18.580 2.270 18.740 3.560 ;
        RECT 20.440 2.270 20.600 3.560 ;
        RECT 23.100 2.680 23.260 3.560 ;
        RECT 26.620 2.680 26.780 3.560 ;
        RECT 29.620 2.270 29.780 3.560 ;
        RECT 31.480 2.270 31.640 3.560 ;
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
        RECT 7.935 2.835 8.145 3.125 ;
        RECT 6.570 1.740 6.870 2.040 ;
        RECT 6.570 1.260 6.870 1.560 ;
        RECT 7.050 1.500 7.350 1.800 ;
        RECT 7.960 1.750 8.120 2.835 ;
        RECT 8.560 2.145 8.720 3.210 ;
        RECT 8.955 2.835 9.165 3.125 ;
        RECT 8.535 1.855 8.745 2.145 ;
        RECT 7.120 0.835 7.280 1.500 ;
        RECT 7.890 1.450 8.190 1.750 ;
        RECT 7.095 0.545 7.305 0.835 ;
        RECT 8.560 0.550 8.720 1.855 ;
        RECT 8.980 1.750 9.140 2.835 ;
        RECT 9.795 2.835 10.005 3.125 ;
        RECT 9.820 1.750 9.980 2.835 ;
        RECT 8.910 1.450 9.210 1.750 ;
        RECT 9.750 1.450 10.050 1.750 ;
        RECT 10.240 0.835 10.400 3.280 ;
        RECT 11.220 2.035 11.380 3.280 ;
        RECT 12.900 2.515 13.060 3.280 ;
        RECT 13.420 2.995 13.580 3.280 ;
        RECT 14.260 3.125 14.420 3.280 ;
        RECT 13.395 2.705 13.605 2.995 ;
        RECT 14.235 2.835 14.445 3.125 ;
        RECT 12.875 2.225 13.085 2.515 ;
        RECT 11.195 1.745 11.405 2.035 ;
        RECT 10.215 0.545 10.425 0.835 ;
        RECT 11.220 0.560 11.380 1.745 ;
        RECT 11.570 1.260 11.870 1.560 ;
        RECT 12.900 1.555 13.060 2.225 ;
        RECT 12.875 1.265 13.085 1.555 ;
        RECT 12.900 0.560 13.060 1.265 ;
        RECT 13.420 0.560 13.580 2.705 ;
        RECT 13.770 1.740 14.070 2.040 ;
        RECT 13.770 1.260 14.070 1.560 ;
        RECT 14.260 0.560 14.420 2.835 ;
        RECT 15.975 2.835 16.185 3.125 ;
        RECT 16.000 2.520 16.160 2.835 ;
        RECT 14.610 2.220 14.910 2.520 ;
        RECT 15.930 2.220 16.230 2.520 ;
        RECT 14.610 1.740 14.910 2.040 ;
        RECT 15.090 1.040 15.390 1.340 ;
        RECT 15.160 0.835 15.320 1.040 ;
        RECT 16.420 0.835 16.580 3.280 ;
        RECT 17.260 3.125 17.420 3.280 ;
        RECT 17.235 2.835 17.445 3.125 ;
        RECT 16.770 2.220 17.070 2.520 ;
        RECT 16.770 1.740 17.070 2.040 ;
        RECT 15.135 0.545 15.345 0.835 ;
        RECT 16.395 0.545 16.605 0.835 ;
        RECT 17.260 0.560 17.420 2.835 ;
        RECT 18.975 2.835 19.185 3.125 ;
        RECT 17.610 1.740 17.910 2.040 ;
        RECT 17.610 1.260 17.910 1.560 ;
        RECT 18.090 1.500 18.390 1.800 ;
        RECT 19.000 1.750 19.160 2.835 ;
        RECT 19.600 2.145 19.760 3.210 ;
        RECT 19.995 2.835 20.205 3.125 ;
        RECT 19.575 1.855 19.785 2.145 ;
        RECT 18.160 0.835 18.320 1.500 ;
        RECT 18.930 1.450 19.230 1.750 ;
        RECT 18.135 0.545 18.345 0.835 ;
        RECT 19.600 0.550 19.760 1.855 ;
        RECT 20.020 1.750 20.180 2.835 ;
        RECT 20.835 2.835 21.045 3.125 ;
        RECT 20.860 1.750 21.020 2.835 ;
        RECT 19.950 1.450 20.250 1.750 ;
        RECT 20.790 1.450 21.090 1.750 ;
        RECT 21.280 0.835 21.440 3.280 ;
        RECT 22.260 2.035 22.420 3.280 ;
        RECT 23.940 2.515 24.100 3.280 ;
        RECT 24.460 2.995 24.620 3.280 ;
        RECT 25.300 3.125 25.460 3.280 ;
        RECT 24.435 2.705 24.645 2.995 ;
        RECT 25.275 2.835 25.485 3.125 ;
        RECT 23.915 2.225 24.125 2.515 ;
        RECT 22.235 1.745 22.445 2.035 ;
        RECT 21.255 0.545 21.465 0.835 ;
        RECT 22.260 0.560 22.420 1.745 ;
        RECT 22.610 1.260 22.910 1.560 ;
        RECT 23.940 1.555 24.100 2.225 ;
        RECT 23.915 1.265 24.125 1.555 ;
        RECT 23.940 0.560 24.100 1.265 ;
        RECT 24.460 0.560 24.620 2.705 ;
        RECT 24.810 1.740 25.110 2.040 ;
        RECT 24.810 1.260 25.110 1.560 ;
        RECT 25.300 0.560 25.460 2.835 ;
        RECT 27.015 2.835 27.225 3.125 ;
        RECT 27.040 2.520 27.200 2.835 ;
        RECT 25.650 2.220 25.950 2.520 ;
        RECT 26.970 2.220 27.270 2.520 ;
        RECT 25.650 1.740 25.950 2.040 ;
        RECT 26.130 1.040 26.430 1.340 ;
        RECT 26.200 0.835 26.360 1.040 ;
        RECT 27.460 0.835 27.620 3.280 ;
        RECT 28.300 3.125 28.460 3.280 ;
        RECT 28.275 2.835 28.485 3.125 ;
        RECT 27.810 2.220 28.110 2.520 ;
        RECT 27.810 1.740 28.110 2.040 ;
        RECT 26.175 0.545 26.385 0.835 ;
        RECT 27.435 0.545 27.645 0.835 ;
        RECT 28.300 0.560 28.460 2.835 ;
        RECT 30.015 2.835 30.225 3.125 ;
        RECT 31.035 2.835 31.245 3.125 ;
        RECT 28.650 1.740 28.950 2.040 ;
        RECT 28.650 1.260 28.950 1.560 ;
        RECT 29.130 1.500 29.430 1.800 ;
        RECT 30.040 1.750 30.200 2.835 ;
        RECT 31.060 1.750 31.220 2.835 ;
        RECT 31.875 2.835 32.085 3.125 ;
        RECT 31.900 1.750 32.060 2.835 ;
        RECT 29.200 0.835 29.360 1.500 ;
        RECT 29.970 1.450 30.270 1.750 ;
        RECT 30.990 1.450 31.290 1.750 ;
        RECT 31.830 1.450 32.130 1.750 ;
        RECT 29.175 0.545 29.385 0.835 ;
        RECT 32.320 0.835 32.480 3.280 ;
        RECT 32.295 0.545 32.505 0.835 ;
      LAYER Metal2 ;
        RECT 3.155 2.870 5.185 3.090 ;
        RECT 6.155 2.870 10.045 3.090 ;
        RECT 13.355 2.740 13.645 3.240 ;
        RECT 14.195 2.870 16.225 3.090 ;
        RECT 17.195 2.870 21.085 3.090 ;
        RECT 24.395 2.740 24.685 3.240 ;
        RECT 25.235 2.870 27.265 3.090 ;
        RECT 28.235 2.870 32.125 3.090 ;
        RECT 1.795 2.260 6.025 2.480 ;
        RECT 0.115 1.780 6.865 2.000 ;
        RECT 8.495 1.890 8.785 2.390 ;
        RECT 12.835 2.260 17.065 2.480 ;
        RECT 11.155 1.780 17.905 2.000 ;
        RECT 19.535 1.890 19.825 2.390 ;
        RECT 23.875 2.260 28.105 2.480 ;
        RECT 22.195 1.780 28.945 2.000 ;
        RECT 0.535 1.300 6.865 1.520 ;
        RECT 11.575 1.300 17.905 1.520 ;
        RECT 22.615 1.300 28.945 1.520 ;
        RECT 4.055 0.580 5.605 0.800 ;
        RECT 7.055 0.580 10.465 0.800 ;
        RECT 15.095 0.580 16.645 0.800 ;
        RECT 18.095 0.580 21.505 0.800 ;
        RECT 26.135 0.580 27.685 0.800 ;
        RECT 29.135 0.580 32.545 0.800 ;
      LAYER Metal3 ;
        RECT 13.355 2.740 13.645 2.960 ;
        RECT 24.395 2.740 24.685 2.960 ;
        RECT 13.390 2.110 13.610 2.740 ;
        RECT 24.430 2.110 24.650 2.740 ;
        RECT 8.495 1.890 13.610 2.110 ;
        RECT 19.535 1.890 24.650 2.110 ;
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
        RECT 7.940 2.880 8.140 3.080 ;
        RECT 6.620 1.790 6.820 1.990 ;
        RECT 8.960 2.880 9.160 3.080 ;
        RECT 8.540 1.900 8.740 2.100 ;
        RECT 6.620 1.310 6.820 1.510 ;
        RECT 7.100 0.590 7.300 0.790 ;
        RECT 9.800 2.880 10.000 3.080 ;
        RECT 13.400 2.750 13.600 2.950 ;
        RECT 14.240 2.880 14.440 3.080 ;
        RECT 12.880 2.270 13.080 2.470 ;
        RECT 11.200 1.790 11.400 1.990 ;
        RECT 10.220 0.590 10.420 0.790 ;
        RECT 11.620 1.310 11.820 1.510 ;
        RECT 12.880 1.310 13.080 1.510 ;
        RECT 12.440 0.700 12.640 0.900 ;
        RECT 13.820 1.790 14.020 1.990 ;
        RECT 13.820 1.310 14.020 1.510 ;
        RECT 15.980 2.880 16.180 3.080 ;
        RECT 17.240 2.880 17.440 3.080 ;
        RECT 14.660 2.270 14.860 2.470 ;
        RECT 14.660 1.790 14.860 1.990 ;
        RECT 16.820 2.270 17.020 2.470 ;
        RECT 16.820 1.790 17.020 1.990 ;
        RECT 15.140 0.590 15.340 0.790 ;
        RECT 16.400 0.590 16.600 0.790 ;
        RECT 18.980 2.880 19.180 3.080 ;
        RECT 17.660 1.790 17.860 1.990 ;
        RECT 20.000 2.880 20.200 3.080 ;
        RECT 19.580 1.900 19.780 2.100 ;
        RECT 17.660 1.310 17.860 1.510 ;
        RECT 18.140 0.590 18.340 0.790 ;
        RECT 20.840 2.880 21.040 3.080 ;
        RECT 24.440 2.750 24.640 2.950 ;
        RECT 25.280 2.880 25.480 3.080 ;
        RECT 23.920 2.270 24.120 2.470 ;
        RECT 22.240 1.790 22.440 1.990 ;
        RECT 21.260 0.590 21.460 0.790 ;
        RECT 22.660 1.310 22.860 1.510 ;
        RECT 23.920 1.310 24.120 1.510 ;
        RECT 23.480 0.700 23.680 0.900 ;
        RECT 24.860 1.790 25.060 1.990 ;
        RECT 24.860 1.310 25.060 1.510 ;
        RECT 27.020 2.880 27.220 3.080 ;
        RECT 28.280 2.880 28.480 3.080 ;
        RECT 25.700 2.270 25.900 2.470 ;
        RECT 25.700 1.790 25.900 1.990 ;
        RECT 27.860 2.270 28.060 2.470 ;
        RECT 27.860 1.790 28.060 1.990 ;
        RECT 26.180 0.590 26.380 0.790 ;
        RECT 27.440 0.590 27.640 0.790 ;
        RECT 30.020 2.880 30.220 3.080 ;
        RECT 28.700 1.790 28.900 1.990 ;
        RECT 31.040 2.880 31.240 3.080 ;
        RECT 28.700 1.310 28.900 1.510 ;
        RECT 29.180 0.590 29.380 0.790 ;
        RECT 31.880 2.880 32.080 3.080 ;
        RECT 32.300 0.590 32.500 0.790 ;
      LAYER Via2 ;
        RECT 13.400 2.750 13.600 2.950 ;
        RECT 24.440 2.750 24.640 2.950 ;
        RECT 8.540 1.900 8.740 2.100 ;
        RECT 19.580 1.900 19.780 2.100 ;
        RECT 1.400 0.700 1.600 0.900 ;
        RECT 12.440 0.700 12.640 0.900 ;
        RECT 23.480 0.700 23.680 0.900 ;
  END
END ox_sync3_2
END LIBRARY
