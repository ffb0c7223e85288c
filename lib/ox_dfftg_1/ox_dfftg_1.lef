VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_dfftg_1
  CLASS CORE ;
  FOREIGN ox_dfftg_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.080 BY 3.780 ;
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
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.939300 ;
    PORT
      LAYER Metal1 ;
        RECT 8.060 0.700 8.220 3.100 ;
        RECT 8.060 3.100 8.220 3.210 ;
        RECT 8.060 0.550 8.220 0.700 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.080 0.220 ;
        RECT 1.020 0.220 1.180 0.820 ;
        RECT 4.540 0.220 4.700 0.820 ;
        RECT 7.540 0.220 7.700 0.820 ;
        RECT 8.900 0.220 9.060 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.080 4.000 ;
        RECT 1.020 2.680 1.180 3.560 ;
        RECT 4.540 2.680 4.700 3.560 ;
        RECT 7.540 2.680 7.700 3.560 ;
        RECT 8.900 2.270 9.060 3.560 ;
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
        RECT 8.455 2.835 8.665 3.125 ;
        RECT 6.570 1.740 6.870 2.040 ;
        RECT 6.570 1.260 6.870 1.560 ;
        RECT 7.050 1.500 7.350 1.800 ;
        RECT 8.480 1.750 8.640 2.835 ;
        RECT 9.295 2.835 9.505 3.125 ;
        RECT 9.320 1.750 9.480 2.835 ;
        RECT 7.120 0.835 7.280 1.500 ;
        RECT 8.410 1.450 8.710 1.750 ;
        RECT 9.250 1.450 9.550 1.750 ;
        RECT 7.095 0.545 7.305 0.835 ;
        RECT 9.740 0.835 9.900 3.280 ;
        RECT 9.715 0.545 9.925 0.835 ;
      LAYER Metal2 ;
        RECT 3.155 2.870 5.185 3.090 ;
        RECT 6.155 2.870 9.545 3.090 ;
        RECT 1.795 2.260 6.025 2.480 ;
        RECT 0.115 1.780 6.865 2.000 ;
        RECT 0.535 1.300 6.865 1.520 ;
        RECT 4.055 0.580 5.605 0.800 ;
        RECT 7.055 0.580 9.965 0.800 ;
      LAYER Via1 ;
        RECT 3.200 2.880 3.400 3.080 ;
        RECT 1.840 2.270 2.040 2.470 ;
        RECT 0.160 1.790 0.360 1.990 ;
        RECT 0.580 1.310 0.780 1.510 ;
        RECT 1.840 1.310 2.040 1.510 ;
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
        RECT 6.620 1.310 6.820 1.510 ;
        RECT 9.300 2.880 9.500 3.080 ;
        RECT 7.100 0.590 7.300 0.790 ;
        RECT 9.720 0.590 9.920 0.790 ;
  END
END ox_dfftg_1
END LIBRARY
