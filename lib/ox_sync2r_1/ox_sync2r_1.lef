VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_sync2r_1
  CLASS CORE ;
  FOREIGN ox_sync2r_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.920 BY 3.780 ;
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
        RECT 18.735 2.835 18.945 3.125 ;
        RECT 18.760 2.520 18.920 2.835 ;
        RECT 18.690 2.220 18.990 2.520 ;
        RECT 22.570 1.740 22.870 2.040 ;
      LAYER Metal2 ;
        RECT 5.735 2.870 6.025 3.370 ;
        RECT 18.695 2.870 18.985 3.370 ;
        RECT 9.615 1.780 9.905 2.280 ;
        RECT 22.575 1.780 22.865 2.280 ;
      LAYER Metal3 ;
        RECT 5.770 3.340 18.950 3.560 ;
        RECT 5.770 3.090 5.990 3.340 ;
        RECT 18.730 3.090 18.950 3.340 ;
        RECT 5.735 2.870 9.870 3.090 ;
        RECT 9.650 2.000 9.870 2.870 ;
        RECT 18.695 2.870 22.830 3.090 ;
        RECT 9.615 1.780 9.905 2.000 ;
        RECT 22.610 2.000 22.830 2.870 ;
        RECT 22.575 1.780 22.865 2.000 ;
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
        RECT 14.400 1.310 14.560 1.340 ;
        RECT 14.360 0.945 14.560 1.310 ;
        RECT 14.355 0.655 14.565 0.945 ;
        RECT 14.360 0.550 14.560 0.655 ;
      LAYER Metal2 ;
        RECT 1.355 0.410 1.645 0.910 ;
        RECT 14.315 0.410 14.605 0.910 ;
      LAYER Metal3 ;
        RECT 1.355 0.690 14.605 0.910 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.939300 ;
    PORT
      LAYER Metal1 ;
        RECT 23.580 0.700 23.740 3.100 ;
        RECT 23.580 3.100 23.740 3.210 ;
        RECT 23.580 0.550 23.740 0.700 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 25.920 0.220 ;
        RECT 1.020 0.220 1.180 0.820 ;
        RECT 4.540 0.220 4.700 0.820 ;
        RECT 10.100 0.220 10.260 0.820 ;
        RECT 11.460 0.220 11.620 1.150 ;
        RECT 13.980 0.220 14.140 0.820 ;
        RECT 17.500 0.220 17.660 0.820 ;
        RECT 23.060 0.220 23.220 0.820 ;
        RECT 24.420 0.220 24.580 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 25.920 4.000 ;
        RECT 1.020 2.680 1.180 3.560 ;
        RECT 4.540 2.680 4.700 3.560 ;
        RECT 6.220 2.680 6.380 3.560 ;
        RECT 9.260 2.680 9.420 3.560 ;
        RECT 11.460 2.270 11.620 3.560 ;
        RECT 13.980 2.680 14.140 3.560 ;
        RECT 17.500 2.680 17.660 3.560 ;
        RECT 19.180 2.680 19.340 3.560 ;
        RECT 22.220 2.680 22.380 3.560 ;
        RECT 24.420 2.270 24.580 3.560 ;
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
        RECT 10.620 2.145 10.780 3.210 ;
        RECT 11.015 2.835 11.225 3.125 ;
        RECT 7.930 1.740 8.230 2.040 ;
        RECT 7.930 1.260 8.230 1.560 ;
        RECT 8.770 1.500 9.070 1.800 ;
        RECT 10.595 1.855 10.805 2.145 ;
        RECT 8.840 0.835 9.000 1.500 ;
        RECT 8.815 0.545 9.025 0.835 ;
        RECT 10.620 0.550 10.780 1.855 ;
        RECT 11.040 1.750 11.200 2.835 ;
        RECT 11.855 2.835 12.065 3.125 ;
        RECT 11.880 1.750 12.040 2.835 ;
        RECT 10.970 1.450 11.270 1.750 ;
        RECT 11.810 1.450 12.110 1.750 ;
        RECT 12.300 0.835 12.460 3.280 ;
        RECT 13.140 2.035 13.300 3.280 ;
        RECT 14.820 2.515 14.980 3.280 ;
        RECT 15.340 2.995 15.500 3.280 ;
        RECT 16.180 3.125 16.340 3.280 ;
        RECT 15.315 2.705 15.525 2.995 ;
        RECT 16.155 2.835 16.365 3.125 ;
        RECT 14.795 2.225 15.005 2.515 ;
        RECT 13.115 1.745 13.325 2.035 ;
        RECT 12.275 0.545 12.485 0.835 ;
        RECT 13.140 0.560 13.300 1.745 ;
        RECT 13.490 1.260 13.790 1.560 ;
        RECT 14.820 1.555 14.980 2.225 ;
        RECT 14.795 1.265 15.005 1.555 ;
        RECT 14.820 0.560 14.980 1.265 ;
        RECT 15.340 0.560 15.500 2.705 ;
        RECT 15.690 1.740 15.990 2.040 ;
        RECT 15.690 1.260 15.990 1.560 ;
        RECT 16.180 0.560 16.340 2.835 ;
        RECT 17.895 2.835 18.105 3.125 ;
        RECT 17.920 2.520 18.080 2.835 ;
        RECT 16.530 2.220 16.830 2.520 ;
        RECT 17.850 2.220 18.150 2.520 ;
        RECT 16.530 1.740 16.830 2.040 ;
        RECT 18.340 1.680 18.500 3.280 ;
        RECT 18.340 1.520 19.340 1.680 ;
        RECT 17.010 1.040 17.310 1.340 ;
        RECT 17.080 0.835 17.240 1.040 ;
        RECT 19.180 0.835 19.340 1.520 ;
        RECT 19.700 0.835 19.860 3.280 ;
        RECT 20.540 3.125 20.700 3.280 ;
        RECT 20.515 2.835 20.725 3.125 ;
        RECT 20.050 2.220 20.350 2.520 ;
        RECT 20.050 1.740 20.350 2.040 ;
        RECT 17.055 0.545 17.265 0.835 ;
        RECT 19.155 0.545 19.365 0.835 ;
        RECT 19.675 0.545 19.885 0.835 ;
        RECT 20.540 0.560 20.700 2.835 ;
        RECT 21.380 2.500 21.540 3.280 ;
        RECT 23.060 2.500 23.220 3.280 ;
        RECT 23.975 2.835 24.185 3.125 ;
        RECT 21.380 2.340 23.220 2.500 ;
        RECT 20.890 1.740 21.190 2.040 ;
        RECT 20.890 1.260 21.190 1.560 ;
        RECT 21.730 1.500 22.030 1.800 ;
        RECT 24.000 1.750 24.160 2.835 ;
        RECT 24.815 2.835 25.025 3.125 ;
        RECT 24.840 1.750 25.000 2.835 ;
        RECT 21.800 0.835 21.960 1.500 ;
        RECT 23.930 1.450 24.230 1.750 ;
        RECT 24.770 1.450 25.070 1.750 ;
        RECT 21.775 0.545 21.985 0.835 ;
        RECT 25.260 0.835 25.420 3.280 ;
        RECT 25.235 0.545 25.445 0.835 ;
      LAYER Metal2 ;
        RECT 3.155 2.870 5.185 3.090 ;
        RECT 7.515 2.870 12.105 3.090 ;
        RECT 15.275 2.740 15.565 3.240 ;
        RECT 16.115 2.870 18.145 3.090 ;
        RECT 20.475 2.870 25.065 3.090 ;
        RECT 1.795 2.260 7.385 2.480 ;
        RECT 0.115 1.780 8.225 2.000 ;
        RECT 10.555 1.890 10.845 2.390 ;
        RECT 14.755 2.260 20.345 2.480 ;
        RECT 13.075 1.780 21.185 2.000 ;
        RECT 0.535 1.300 8.225 1.520 ;
        RECT 13.495 1.300 21.185 1.520 ;
        RECT 4.055 0.580 6.965 0.800 ;
        RECT 8.775 0.580 12.525 0.800 ;
        RECT 17.015 0.580 19.925 0.800 ;
        RECT 21.735 0.580 25.485 0.800 ;
      LAYER Metal3 ;
        RECT 15.275 2.740 15.565 2.960 ;
        RECT 15.310 2.110 15.530 2.740 ;
        RECT 10.555 1.890 15.530 2.110 ;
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
        RECT 10.600 1.900 10.800 2.100 ;
        RECT 7.980 1.310 8.180 1.510 ;
        RECT 11.860 2.880 12.060 3.080 ;
        RECT 8.820 0.590 9.020 0.790 ;
        RECT 15.320 2.750 15.520 2.950 ;
        RECT 16.160 2.880 16.360 3.080 ;
        RECT 14.800 2.270 15.000 2.470 ;
        RECT 13.120 1.790 13.320 1.990 ;
        RECT 12.280 0.590 12.480 0.790 ;
        RECT 13.540 1.310 13.740 1.510 ;
        RECT 14.800 1.310 15.000 1.510 ;
        RECT 14.360 0.700 14.560 0.900 ;
        RECT 15.740 1.790 15.940 1.990 ;
        RECT 15.740 1.310 15.940 1.510 ;
        RECT 17.900 2.880 18.100 3.080 ;
        RECT 18.740 2.880 18.940 3.080 ;
        RECT 16.580 2.270 16.780 2.470 ;
        RECT 16.580 1.790 16.780 1.990 ;
        RECT 20.520 2.880 20.720 3.080 ;
        RECT 20.100 2.270 20.300 2.470 ;
        RECT 20.100 1.790 20.300 1.990 ;
        RECT 17.060 0.590 17.260 0.790 ;
        RECT 19.160 0.590 19.360 0.790 ;
        RECT 19.680 0.590 19.880 0.790 ;
        RECT 23.980 2.880 24.180 3.080 ;
        RECT 20.940 1.790 21.140 1.990 ;
        RECT 22.620 1.790 22.820 1.990 ;
        RECT 20.940 1.310 21.140 1.510 ;
        RECT 24.820 2.880 25.020 3.080 ;
        RECT 21.780 0.590 21.980 0.790 ;
        RECT 25.240 0.590 25.440 0.790 ;
      LAYER Via2 ;
        RECT 5.780 2.880 5.980 3.080 ;
        RECT 15.320 2.750 15.520 2.950 ;
        RECT 18.740 2.880 18.940 3.080 ;
        RECT 9.660 1.790 9.860 1.990 ;
        RECT 10.600 1.900 10.800 2.100 ;
        RECT 22.620 1.790 22.820 1.990 ;
        RECT 1.400 0.700 1.600 0.900 ;
        RECT 14.360 0.700 14.560 0.900 ;
  END
END ox_sync2r_1
END LIBRARY
