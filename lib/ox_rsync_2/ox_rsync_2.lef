VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_rsync_2
  CLASS CORE ;
  FOREIGN ox_rsync_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.551200 ;
    PORT
      LAYER Metal1 ;
        RECT 7.240 2.520 7.400 3.100 ;
        RECT 7.215 3.100 7.425 3.125 ;
        RECT 7.215 2.835 7.240 3.100 ;
        RECT 7.400 2.835 7.425 3.100 ;
        RECT 7.170 2.220 7.470 2.520 ;
        RECT 11.050 1.740 11.350 2.040 ;
        RECT 21.615 2.835 21.825 3.125 ;
        RECT 21.640 2.520 21.800 2.835 ;
        RECT 21.570 2.220 21.870 2.520 ;
        RECT 25.450 1.740 25.750 2.040 ;
      LAYER Metal2 ;
        RECT 7.175 2.870 7.465 3.370 ;
        RECT 21.575 2.870 21.865 3.370 ;
        RECT 11.055 1.780 11.345 2.280 ;
        RECT 25.455 1.780 25.745 2.280 ;
      LAYER Metal3 ;
        RECT 7.210 3.340 21.830 3.560 ;
        RECT 7.210 3.090 7.430 3.340 ;
        RECT 21.610 3.090 21.830 3.340 ;
        RECT 7.175 2.870 11.310 3.090 ;
        RECT 11.090 2.000 11.310 2.870 ;
        RECT 21.575 2.870 25.710 3.090 ;
        RECT 11.055 1.780 11.345 2.000 ;
        RECT 25.490 2.000 25.710 2.870 ;
        RECT 25.455 1.780 25.745 2.000 ;
    END
  END RESET_B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.275600 ;
    PORT
      LAYER Metal1 ;
        RECT 2.840 0.550 3.040 1.310 ;
        RECT 2.880 1.310 3.040 1.340 ;
        RECT 2.835 0.655 2.840 0.945 ;
        RECT 3.040 0.655 3.045 0.945 ;
        RECT 17.280 1.310 17.440 1.340 ;
        RECT 17.240 0.945 17.440 1.310 ;
        RECT 17.235 0.655 17.445 0.945 ;
        RECT 17.240 0.550 17.440 0.655 ;
      LAYER Metal2 ;
        RECT 2.795 0.410 3.085 0.910 ;
        RECT 17.195 0.410 17.485 0.910 ;
      LAYER Metal3 ;
        RECT 2.795 0.690 17.485 0.910 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.176200 ;
    PORT
      LAYER Metal1 ;
        RECT 27.760 0.700 27.920 3.100 ;
        RECT 27.760 3.100 27.920 3.210 ;
        RECT 27.760 0.550 27.920 0.700 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 30.240 0.220 ;
        RECT 0.180 0.220 0.340 0.820 ;
        RECT 2.460 0.220 2.620 0.820 ;
        RECT 5.980 0.220 6.140 0.820 ;
        RECT 11.540 0.220 11.700 0.820 ;
        RECT 12.060 0.220 12.220 1.150 ;
        RECT 14.200 0.220 14.360 1.150 ;
        RECT 16.860 0.220 17.020 0.820 ;
        RECT 20.380 0.220 20.540 0.820 ;
        RECT 25.940 0.220 26.100 0.820 ;
        RECT 26.460 0.220 26.620 1.150 ;
        RECT 28.600 0.220 28.760 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 30.240 4.000 ;
        RECT 0.180 2.680 0.340 3.560 ;
        RECT 2.460 2.680 2.620 3.560 ;
        RECT 5.980 2.680 6.140 3.560 ;
        RECT 7.660 2.680 7.820 3.560 ;
        RECT 10.700 2.680 10.860 3.560 ;
        RECT 12.060 2.270 12.220 3.560 ;
        RECT 14.200 2.270 14.360 3.560 ;
        RECT 16.860 2.680 17.020 3.560 ;
        RECT 20.380 2.680 20.540 3.560 ;
        RECT 22.060 2.680 22.220 3.560 ;
        RECT 25.100 2.680 25.260 3.560 ;
        RECT 26.460 2.270 26.620 3.560 ;
        RECT 28.600 2.270 28.760 3.560 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 1.020 3.125 1.180 3.280 ;
        RECT 0.995 2.835 1.205 3.125 ;
        RECT 1.020 2.600 1.180 2.835 ;
        RECT 0.530 1.970 0.830 2.040 ;
        RECT 1.620 2.035 1.780 3.280 ;
        RECT 3.300 2.515 3.460 3.280 ;
        RECT 3.820 3.125 3.980 3.280 ;
        RECT 4.660 3.125 4.820 3.280 ;
        RECT 3.795 2.835 4.005 3.125 ;
        RECT 4.635 2.835 4.845 3.125 ;
        RECT 3.275 2.225 3.485 2.515 ;
        RECT 0.530 1.810 1.180 1.970 ;
        RECT 0.530 1.740 0.830 1.810 ;
        RECT 0.530 1.260 0.830 1.560 ;
        RECT 1.020 0.560 1.180 1.810 ;
        RECT 1.595 1.745 1.805 2.035 ;
        RECT 1.620 0.560 1.780 1.745 ;
        RECT 1.970 1.260 2.270 1.560 ;
        RECT 3.300 1.555 3.460 2.225 ;
        RECT 3.275 1.265 3.485 1.555 ;
        RECT 3.300 0.560 3.460 1.265 ;
        RECT 3.820 0.560 3.980 2.835 ;
        RECT 4.170 1.740 4.470 2.040 ;
        RECT 4.170 1.260 4.470 1.560 ;
        RECT 4.660 0.560 4.820 2.835 ;
        RECT 6.375 2.835 6.585 3.125 ;
        RECT 6.400 2.520 6.560 2.835 ;
        RECT 5.010 2.220 5.310 2.520 ;
        RECT 6.330 2.220 6.630 2.520 ;
        RECT 5.010 1.740 5.310 2.040 ;
        RECT 6.820 1.680 6.980 3.280 ;
        RECT 6.820 1.520 7.820 1.680 ;
        RECT 5.490 1.040 5.790 1.340 ;
        RECT 5.560 0.835 5.720 1.040 ;
        RECT 7.660 0.835 7.820 1.520 ;
        RECT 8.180 0.835 8.340 3.280 ;
        RECT 9.020 3.125 9.180 3.280 ;
        RECT 8.995 2.835 9.205 3.125 ;
        RECT 8.530 2.220 8.830 2.520 ;
        RECT 8.530 1.740 8.830 2.040 ;
        RECT 5.535 0.545 5.745 0.835 ;
        RECT 7.635 0.545 7.845 0.835 ;
        RECT 8.155 0.545 8.365 0.835 ;
        RECT 9.020 0.560 9.180 2.835 ;
        RECT 9.860 2.500 10.020 3.280 ;
        RECT 11.540 2.500 11.700 3.280 ;
        RECT 9.860 2.340 11.700 2.500 ;
        RECT 12.455 2.835 12.665 3.125 ;
        RECT 9.370 1.740 9.670 2.040 ;
        RECT 9.370 1.260 9.670 1.560 ;
        RECT 10.210 1.500 10.510 1.800 ;
        RECT 12.480 1.750 12.640 2.835 ;
        RECT 13.360 2.145 13.520 3.210 ;
        RECT 13.755 2.835 13.965 3.125 ;
        RECT 13.335 1.855 13.545 2.145 ;
        RECT 10.280 0.835 10.440 1.500 ;
        RECT 12.410 1.450 12.710 1.750 ;
        RECT 10.255 0.545 10.465 0.835 ;
        RECT 13.360 0.550 13.520 1.855 ;
        RECT 13.780 1.750 13.940 2.835 ;
        RECT 14.595 2.835 14.805 3.125 ;
        RECT 14.620 1.750 14.780 2.835 ;
        RECT 13.710 1.450 14.010 1.750 ;
        RECT 14.550 1.450 14.850 1.750 ;
        RECT 15.040 0.835 15.200 3.280 ;
        RECT 16.020 2.035 16.180 3.280 ;
        RECT 17.700 2.515 17.860 3.280 ;
        RECT 18.220 2.995 18.380 3.280 ;
        RECT 19.060 3.125 19.220 3.280 ;
        RECT 18.195 2.705 18.405 2.995 ;
        RECT 19.035 2.835 19.245 3.125 ;
        RECT 17.675 2.225 17.885 2.515 ;
        RECT 15.995 1.745 16.205 2.035 ;
        RECT 15.015 0.545 15.225 0.835 ;
        RECT 16.020 0.560 16.180 1.745 ;
        RECT 16.370 1.260 16.670 1.560 ;
        RECT 17.700 1.555 17.860 2.225 ;
        RECT 17.675 1.265 17.885 1.555 ;
        RECT 17.700 0.560 17.860 1.265 ;
        RECT 18.220 0.560 18.380 2.705 ;
        RECT 18.570 1.740 18.870 2.040 ;
        RECT 18.570 1.260 18.870 1.560 ;
        RECT 19.060 0.560 19.220 2.835 ;
        RECT 20.775 2.835 20.985 3.125 ;
        RECT 20.800 2.520 20.960 2.835 ;
        RECT 19.410 2.220 19.710 2.520 ;
        RECT 20.730 2.220 21.030 2.520 ;
        RECT 19.410 1.740 19.710 2.040 ;
        RECT 21.220 1.680 21.380 3.280 ;
        RECT 21.220 1.520 22.220 1.680 ;
        RECT 19.890 1.040 20.190 1.340 ;
        RECT 19.960 0.835 20.120 1.040 ;
        RECT 22.060 0.835 22.220 1.520 ;
        RECT 22.580 0.835 22.740 3.280 ;
        RECT 23.420 3.125 23.580 3.280 ;
        RECT 23.395 2.835 23.605 3.125 ;
        RECT 22.930 2.220 23.230 2.520 ;
        RECT 22.930 1.740 23.230 2.040 ;
        RECT 19.935 0.545 20.145 0.835 ;
        RECT 22.035 0.545 22.245 0.835 ;
        RECT 22.555 0.545 22.765 0.835 ;
        RECT 23.420 0.560 23.580 2.835 ;
        RECT 24.260 2.500 24.420 3.280 ;
        RECT 25.940 2.500 26.100 3.280 ;
        RECT 24.260 2.340 26.100 2.500 ;
        RECT 26.855 2.835 27.065 3.125 ;
        RECT 28.155 2.835 28.365 3.125 ;
        RECT 23.770 1.740 24.070 2.040 ;
        RECT 23.770 1.260 24.070 1.560 ;
        RECT 24.610 1.500 24.910 1.800 ;
        RECT 26.880 1.750 27.040 2.835 ;
        RECT 28.180 1.750 28.340 2.835 ;
        RECT 28.995 2.835 29.205 3.125 ;
        RECT 29.020 1.750 29.180 2.835 ;
        RECT 24.680 0.835 24.840 1.500 ;
        RECT 26.810 1.450 27.110 1.750 ;
        RECT 28.110 1.450 28.410 1.750 ;
        RECT 28.950 1.450 29.250 1.750 ;
        RECT 24.655 0.545 24.865 0.835 ;
        RECT 29.440 0.835 29.600 3.280 ;
        RECT 29.415 0.545 29.625 0.835 ;
      LAYER Metal2 ;
        RECT 0.570 2.870 4.045 3.090 ;
        RECT 4.595 2.870 6.625 3.090 ;
        RECT 8.955 2.870 14.845 3.090 ;
        RECT 0.570 1.520 0.790 2.870 ;
        RECT 18.155 2.740 18.445 3.240 ;
        RECT 18.995 2.870 21.025 3.090 ;
        RECT 23.355 2.870 29.245 3.090 ;
        RECT 3.235 2.260 8.825 2.480 ;
        RECT 1.555 1.780 9.665 2.000 ;
        RECT 13.295 1.890 13.585 2.390 ;
        RECT 17.635 2.260 23.225 2.480 ;
        RECT 15.955 1.780 24.065 2.000 ;
        RECT 0.535 1.300 0.825 1.520 ;
        RECT 1.975 1.300 9.665 1.520 ;
        RECT 16.375 1.300 24.065 1.520 ;
        RECT 5.495 0.580 8.405 0.800 ;
        RECT 10.215 0.580 15.265 0.800 ;
        RECT 19.895 0.580 22.805 0.800 ;
        RECT 24.615 0.580 29.665 0.800 ;
      LAYER Metal3 ;
        RECT 18.155 2.740 18.445 2.960 ;
        RECT 18.190 2.110 18.410 2.740 ;
        RECT 13.295 1.890 18.410 2.110 ;
      LAYER Via1 ;
        RECT 1.000 2.880 1.200 3.080 ;
        RECT 3.800 2.880 4.000 3.080 ;
        RECT 4.640 2.880 4.840 3.080 ;
        RECT 3.280 2.270 3.480 2.470 ;
        RECT 0.580 1.310 0.780 1.510 ;
        RECT 1.600 1.790 1.800 1.990 ;
        RECT 2.020 1.310 2.220 1.510 ;
        RECT 3.280 1.310 3.480 1.510 ;
        RECT 2.840 0.700 3.040 0.900 ;
        RECT 4.220 1.790 4.420 1.990 ;
        RECT 4.220 1.310 4.420 1.510 ;
        RECT 6.380 2.880 6.580 3.080 ;
        RECT 7.220 2.880 7.420 3.080 ;
        RECT 5.060 2.270 5.260 2.470 ;
        RECT 5.060 1.790 5.260 1.990 ;
        RECT 9.000 2.880 9.200 3.080 ;
        RECT 8.580 2.270 8.780 2.470 ;
        RECT 8.580 1.790 8.780 1.990 ;
        RECT 5.540 0.590 5.740 0.790 ;
        RECT 7.640 0.590 7.840 0.790 ;
        RECT 8.160 0.590 8.360 0.790 ;
        RECT 12.460 2.880 12.660 3.080 ;
        RECT 9.420 1.790 9.620 1.990 ;
        RECT 11.100 1.790 11.300 1.990 ;
        RECT 13.760 2.880 13.960 3.080 ;
        RECT 13.340 1.900 13.540 2.100 ;
        RECT 9.420 1.310 9.620 1.510 ;
        RECT 10.260 0.590 10.460 0.790 ;
        RECT 14.600 2.880 14.800 3.080 ;
        RECT 18.200 2.750 18.400 2.950 ;
        RECT 19.040 2.880 19.240 3.080 ;
        RECT 17.680 2.270 17.880 2.470 ;
        RECT 16.000 1.790 16.200 1.990 ;
        RECT 15.020 0.590 15.220 0.790 ;
        RECT 16.420 1.310 16.620 1.510 ;
        RECT 17.680 1.310 17.880 1.510 ;
        RECT 17.240 0.700 17.440 0.900 ;
        RECT 18.620 1.790 18.820 1.990 ;
        RECT 18.620 1.310 18.820 1.510 ;
        RECT 20.780 2.880 20.980 3.080 ;
        RECT 21.620 2.880 21.820 3.080 ;
        RECT 19.460 2.270 19.660 2.470 ;
        RECT 19.460 1.790 19.660 1.990 ;
        RECT 23.400 2.880 23.600 3.080 ;
        RECT 22.980 2.270 23.180 2.470 ;
        RECT 22.980 1.790 23.180 1.990 ;
        RECT 19.940 0.590 20.140 0.790 ;
        RECT 22.040 0.590 22.240 0.790 ;
        RECT 22.560 0.590 22.760 0.790 ;
        RECT 26.860 2.880 27.060 3.080 ;
        RECT 23.820 1.790 24.020 1.990 ;
        RECT 25.500 1.790 25.700 1.990 ;
        RECT 28.160 2.880 28.360 3.080 ;
        RECT 23.820 1.310 24.020 1.510 ;
        RECT 24.660 0.590 24.860 0.790 ;
        RECT 29.000 2.880 29.200 3.080 ;
        RECT 29.420 0.590 29.620 0.790 ;
      LAYER Via2 ;
        RECT 7.220 2.880 7.420 3.080 ;
        RECT 18.200 2.750 18.400 2.950 ;
        RECT 21.620 2.880 21.820 3.080 ;
        RECT 11.100 1.790 11.300 1.990 ;
        RECT 13.340 1.900 13.540 2.100 ;
        RECT 25.500 1.790 25.700 1.990 ;
        RECT 2.840 0.700 3.040 0.900 ;
        RECT 17.240 0.700 17.440 0.900 ;
  END
END ox_rsync_2
END LIBRARY
