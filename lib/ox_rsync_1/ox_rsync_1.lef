VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_rsync_1
  CLASS CORE ;
  FOREIGN ox_rsync_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.360 BY 3.780 ;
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
        RECT 20.175 2.835 20.385 3.125 ;
        RECT 20.200 2.520 20.360 2.835 ;
        RECT 20.130 2.220 20.430 2.520 ;
        RECT 24.010 1.740 24.310 2.040 ;
      LAYER Metal2 ;
        RECT 7.175 2.870 7.465 3.370 ;
        RECT 20.135 2.870 20.425 3.370 ;
        RECT 11.055 1.780 11.345 2.280 ;
        RECT 24.015 1.780 24.305 2.280 ;
      LAYER Metal3 ;
        RECT 7.210 3.340 20.390 3.560 ;
        RECT 7.210 3.090 7.430 3.340 ;
        RECT 20.170 3.090 20.390 3.340 ;
        RECT 7.175 2.870 11.310 3.090 ;
        RECT 11.090 2.000 11.310 2.870 ;
        RECT 20.135 2.870 24.270 3.090 ;
        RECT 11.055 1.780 11.345 2.000 ;
        RECT 24.050 2.000 24.270 2.870 ;
        RECT 24.015 1.780 24.305 2.000 ;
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
        RECT 15.840 1.310 16.000 1.340 ;
        RECT 15.800 0.945 16.000 1.310 ;
        RECT 15.795 0.655 16.005 0.945 ;
        RECT 15.800 0.550 16.000 0.655 ;
      LAYER Metal2 ;
        RECT 2.795 0.410 3.085 0.910 ;
        RECT 15.755 0.410 16.045 0.910 ;
      LAYER Metal3 ;
        RECT 2.795 0.690 16.045 0.910 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.939300 ;
    PORT
      LAYER Metal1 ;
        RECT 25.020 0.700 25.180 3.100 ;
        RECT 25.020 3.100 25.180 3.210 ;
        RECT 25.020 0.550 25.180 0.700 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 27.360 0.220 ;
        RECT 0.180 0.220 0.340 0.820 ;
        RECT 2.460 0.220 2.620 0.820 ;
        RECT 5.980 0.220 6.140 0.820 ;
        RECT 11.540 0.220 11.700 0.820 ;
        RECT 12.900 0.220 13.060 1.150 ;
        RECT 15.420 0.220 15.580 0.820 ;
        RECT 18.940 0.220 19.100 0.820 ;
        RECT 24.500 0.220 24.660 0.820 ;
        RECT 25.860 0.220 26.020 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 27.360 4.000 ;
        RECT 0.180 2.680 0.340 3.560 ;
        RECT 2.460 2.680 2.620 3.560 ;
        RECT 5.980 2.680 6.140 3.560 ;
        RECT 7.660 2.680 7.820 3.560 ;
        RECT 10.700 2.680 10.860 3.560 ;
        RECT 12.900 2.270 13.060 3.560 ;
        RECT 15.420 2.680 15.580 3.560 ;
        RECT 18.940 2.680 19.100 3.560 ;
        RECT 20.620 2.680 20.780 3.560 ;
        RECT 23.660 2.680 23.820 3.560 ;
        RECT 25.860 2.270 26.020 3.560 ;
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
        RECT 12.060 2.145 12.220 3.210 ;
        RECT 12.455 2.835 12.665 3.125 ;
        RECT 9.370 1.740 9.670 2.040 ;
        RECT 9.370 1.260 9.670 1.560 ;
        RECT 10.210 1.500 10.510 1.800 ;
        RECT 12.035 1.855 12.245 2.145 ;
        RECT 10.280 0.835 10.440 1.500 ;
        RECT 10.255 0.545 10.465 0.835 ;
        RECT 12.060 0.550 12.220 1.855 ;
        RECT 12.480 1.750 12.640 2.835 ;
        RECT 13.295 2.835 13.505 3.125 ;
        RECT 13.320 1.750 13.480 2.835 ;
        RECT 12.410 1.450 12.710 1.750 ;
        RECT 13.250 1.450 13.550 1.750 ;
        RECT 13.740 0.835 13.900 3.280 ;
        RECT 14.580 2.035 14.740 3.280 ;
        RECT 16.260 2.515 16.420 3.280 ;
        RECT 16.780 2.995 16.940 3.280 ;
        RECT 17.620 3.125 17.780 3.280 ;
        RECT 16.755 2.705 16.965 2.995 ;
        RECT 17.595 2.835 17.805 3.125 ;
        RECT 16.235 2.225 16.445 2.515 ;
        RECT 14.555 1.745 14.765 2.035 ;
        RECT 13.715 0.545 13.925 0.835 ;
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
        RECT 25.415 2.835 25.625 3.125 ;
        RECT 22.820 2.340 24.660 2.500 ;
        RECT 22.330 1.740 22.630 2.040 ;
        RECT 22.330 1.260 22.630 1.560 ;
        RECT 23.170 1.500 23.470 1.800 ;
        RECT 25.440 1.750 25.600 2.835 ;
        RECT 26.255 2.835 26.465 3.125 ;
        RECT 26.280 1.750 26.440 2.835 ;
        RECT 23.240 0.835 23.400 1.500 ;
        RECT 25.370 1.450 25.670 1.750 ;
        RECT 26.210 1.450 26.510 1.750 ;
        RECT 23.215 0.545 23.425 0.835 ;
        RECT 26.700 0.835 26.860 3.280 ;
        RECT 26.675 0.545 26.885 0.835 ;
      LAYER Metal2 ;
        RECT 0.570 2.870 4.045 3.090 ;
        RECT 4.595 2.870 6.625 3.090 ;
        RECT 8.955 2.870 13.545 3.090 ;
        RECT 0.570 1.520 0.790 2.870 ;
        RECT 16.715 2.740 17.005 3.240 ;
        RECT 17.555 2.870 19.585 3.090 ;
        RECT 21.915 2.870 26.505 3.090 ;
        RECT 3.235 2.260 8.825 2.480 ;
        RECT 1.555 1.780 9.665 2.000 ;
        RECT 11.995 1.890 12.285 2.390 ;
        RECT 16.195 2.260 21.785 2.480 ;
        RECT 14.515 1.780 22.625 2.000 ;
        RECT 0.535 1.300 0.825 1.520 ;
        RECT 1.975 1.300 9.665 1.520 ;
        RECT 14.935 1.300 22.625 1.520 ;
        RECT 5.495 0.580 8.405 0.800 ;
        RECT 10.215 0.580 13.965 0.800 ;
        RECT 18.455 0.580 21.365 0.800 ;
        RECT 23.175 0.580 26.925 0.800 ;
      LAYER Metal3 ;
        RECT 16.715 2.740 17.005 2.960 ;
        RECT 16.750 2.110 16.970 2.740 ;
        RECT 11.995 1.890 16.970 2.110 ;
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
        RECT 12.040 1.900 12.240 2.100 ;
        RECT 9.420 1.310 9.620 1.510 ;
        RECT 13.300 2.880 13.500 3.080 ;
        RECT 10.260 0.590 10.460 0.790 ;
        RECT 16.760 2.750 16.960 2.950 ;
        RECT 17.600 2.880 17.800 3.080 ;
        RECT 16.240 2.270 16.440 2.470 ;
        RECT 14.560 1.790 14.760 1.990 ;
        RECT 13.720 0.590 13.920 0.790 ;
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
        RECT 22.380 1.310 22.580 1.510 ;
        RECT 26.260 2.880 26.460 3.080 ;
        RECT 23.220 0.590 23.420 0.790 ;
        RECT 26.680 0.590 26.880 0.790 ;
      LAYER Via2 ;
        RECT 7.220 2.880 7.420 3.080 ;
        RECT 16.760 2.750 16.960 2.950 ;
        RECT 20.180 2.880 20.380 3.080 ;
        RECT 11.100 1.790 11.300 1.990 ;
        RECT 12.040 1.900 12.240 2.100 ;
        RECT 24.060 1.790 24.260 1.990 ;
        RECT 2.840 0.700 3.040 0.900 ;
        RECT 15.800 0.700 16.000 0.900 ;
  END
END ox_rsync_1
END LIBRARY
