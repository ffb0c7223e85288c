VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_dfrtg_2
  CLASS CORE ;
  FOREIGN ox_dfrtg_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.137800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.400 0.550 1.600 1.310 ;
        RECT 1.440 1.310 1.600 1.340 ;
    END
  END CLK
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
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.275600 ;
    PORT
      LAYER Metal1 ;
        RECT 5.800 2.520 5.960 3.100 ;
        RECT 5.775 3.100 5.985 3.125 ;
        RECT 5.775 2.835 5.800 3.100 ;
        RECT 5.960 2.835 5.985 3.100 ;
        RECT 5.730 2.220 6.030 2.520 ;
        RECT 9.610 1.740 9.910 2.040 ;
      LAYER Metal2 ;
        RECT 5.735 2.870 6.025 3.370 ;
        RECT 9.615 1.780 9.905 2.280 ;
      LAYER Metal3 ;
        RECT 5.735 2.870 9.870 3.090 ;
        RECT 9.650 2.000 9.870 2.870 ;
        RECT 9.615 1.780 9.905 2.000 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.176200 ;
    PORT
      LAYER Metal1 ;
        RECT 11.920 0.700 12.080 3.100 ;
        RECT 11.920 3.100 12.080 3.210 ;
        RECT 11.920 0.550 12.080 0.700 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.400 0.220 ;
        RECT 1.020 0.220 1.180 0.820 ;
        RECT 4.540 0.220 4.700 0.820 ;
        RECT 10.100 0.220 10.260 0.820 ;
        RECT 10.620 0.220 10.780 1.150 ;
        RECT 12.760 0.220 12.920 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 14.400 4.000 ;
        RECT 1.020 2.680 1.180 3.560 ;
        RECT 4.540 2.680 4.700 3.560 ;
        RECT 6.220 2.680 6.380 3.560 ;
        RECT 9.260 2.680 9.420 3.560 ;
        RECT 10.620 2.270 10.780 3.560 ;
        RECT 12.760 2.270 12.920 3.560 ;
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
        RECT 12.315 2.835 12.525 3.125 ;
        RECT 7.930 1.740 8.230 2.040 ;
        RECT 7.930 1.260 8.230 1.560 ;
        RECT 8.770 1.500 9.070 1.800 ;
        RECT 11.040 1.750 11.200 2.835 ;
        RECT 12.340 1.750 12.500 2.835 ;
        RECT 13.155 2.835 13.365 3.125 ;
        RECT 13.180 1.750 13.340 2.835 ;
        RECT 8.840 0.835 9.000 1.500 ;
        RECT 10.970 1.450 11.270 1.750 ;
        RECT 12.270 1.450 12.570 1.750 ;
        RECT 13.110 1.450 13.410 1.750 ;
        RECT 8.815 0.545 9.025 0.835 ;
        RECT 13.600 0.835 13.760 3.280 ;
        RECT 13.575 0.545 13.785 0.835 ;
      LAYER Metal2 ;
        RECT 3.155 2.870 5.185 3.090 ;
        RECT 7.515 2.870 13.405 3.090 ;
        RECT 1.795 2.260 7.385 2.480 ;
        RECT 0.115 1.780 8.225 2.000 ;
        RECT 0.535 1.300 8.225 1.520 ;
        RECT 4.055 0.580 6.965 0.800 ;
        RECT 8.775 0.580 13.825 0.800 ;
      LAYER Via1 ;
        RECT 3.200 2.880 3.400 3.080 ;
        RECT 1.840 2.270 2.040 2.470 ;
        RECT 0.160 1.790 0.360 1.990 ;
        RECT 0.580 1.310 0.780 1.510 ;
        RECT 1.840 1.310 2.040 1.510 ;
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
        RECT 7.980 1.310 8.180 1.510 ;
        RECT 8.820 0.590 9.020 0.790 ;
        RECT 13.160 2.880 13.360 3.080 ;
        RECT 13.580 0.590 13.780 0.790 ;
      LAYER Via2 ;
        RECT 5.780 2.880 5.980 3.080 ;
        RECT 9.660 1.790 9.860 1.990 ;
  END
END ox_dfrtg_2
END LIBRARY
