VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO ox_sdff_1
  CLASS CORE ;
  FOREIGN ox_sdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.120 0.550 3.280 1.500 ;
        RECT 3.050 1.500 3.350 1.800 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.413400 ;
    PORT
      LAYER Metal1 ;
        RECT 7.480 0.550 7.640 1.500 ;
        RECT 2.210 1.930 2.510 2.230 ;
        RECT 7.410 1.930 7.710 2.230 ;
        RECT 7.480 1.500 7.640 1.930 ;
        RECT 11.335 1.935 11.545 2.225 ;
        RECT 11.360 1.700 11.520 1.935 ;
        RECT 11.290 1.400 11.590 1.700 ;
      LAYER Metal2 ;
        RECT 2.215 1.970 11.585 2.190 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.137800 ;
    ANTENNADIFFAREA 1.023300 ;
    PORT
      LAYER Metal1 ;
        RECT 10.100 0.760 10.260 0.940 ;
        RECT 8.815 2.835 9.025 3.125 ;
        RECT 8.840 2.520 9.000 2.835 ;
        RECT 10.100 3.125 10.260 3.210 ;
        RECT 10.075 2.835 10.285 3.125 ;
        RECT 8.770 2.220 9.070 2.520 ;
        RECT 10.100 0.940 10.260 2.835 ;
        RECT 10.100 0.550 10.260 0.760 ;
      LAYER Metal2 ;
        RECT 8.775 2.870 10.325 3.090 ;
    END
  END Q
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
        RECT 1.020 0.220 1.180 0.820 ;
        RECT 4.020 0.220 4.180 1.150 ;
        RECT 7.060 0.220 7.220 0.820 ;
        RECT 9.260 0.220 9.420 0.820 ;
        RECT 11.780 0.220 11.940 1.150 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 1.020 2.680 1.180 3.560 ;
        RECT 2.700 2.680 2.860 3.560 ;
        RECT 4.860 2.680 5.020 3.560 ;
        RECT 7.060 2.680 7.220 3.560 ;
        RECT 9.260 2.680 9.420 3.560 ;
        RECT 10.940 2.270 11.100 3.560 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 0.180 0.835 0.340 3.280 ;
        RECT 0.530 1.500 0.830 1.800 ;
        RECT 1.860 1.795 2.020 3.280 ;
        RECT 4.020 3.125 4.180 3.280 ;
        RECT 3.575 2.835 3.785 3.125 ;
        RECT 3.995 2.835 4.205 3.125 ;
        RECT 3.600 2.520 3.760 2.835 ;
        RECT 4.020 2.680 4.180 2.835 ;
        RECT 5.700 3.125 5.860 3.280 ;
        RECT 5.675 2.835 5.885 3.125 ;
        RECT 3.530 2.220 3.830 2.520 ;
        RECT 1.440 0.835 1.600 1.700 ;
        RECT 1.835 1.505 2.045 1.795 ;
        RECT 0.155 0.545 0.365 0.835 ;
        RECT 1.415 0.545 1.625 0.835 ;
        RECT 1.860 0.550 2.020 1.505 ;
        RECT 4.440 0.835 4.600 1.700 ;
        RECT 5.210 1.500 5.510 1.800 ;
        RECT 4.415 0.545 4.625 0.835 ;
        RECT 5.700 0.560 5.860 2.835 ;
        RECT 6.220 0.835 6.380 3.280 ;
        RECT 6.615 2.835 6.825 3.125 ;
        RECT 6.640 2.520 6.800 2.835 ;
        RECT 7.900 3.125 8.060 3.280 ;
        RECT 7.875 2.835 8.085 3.125 ;
        RECT 6.570 2.220 6.870 2.520 ;
        RECT 6.195 0.545 6.405 0.835 ;
        RECT 7.900 0.560 8.060 2.835 ;
        RECT 8.420 0.835 8.580 3.280 ;
        RECT 9.680 0.835 9.840 1.700 ;
        RECT 10.450 1.500 10.750 1.800 ;
        RECT 8.395 0.545 8.605 0.835 ;
        RECT 9.655 0.545 9.865 0.835 ;
      LAYER Metal2 ;
        RECT 3.535 2.870 5.925 3.090 ;
        RECT 6.575 2.870 8.125 3.090 ;
        RECT 0.535 1.540 10.745 1.760 ;
        RECT 0.115 0.580 1.665 0.800 ;
        RECT 4.375 0.580 6.445 0.800 ;
        RECT 8.355 0.580 9.905 0.800 ;
      LAYER Via1 ;
        RECT 3.580 2.880 3.780 3.080 ;
        RECT 4.000 2.880 4.200 3.080 ;
        RECT 5.680 2.880 5.880 3.080 ;
        RECT 2.260 1.980 2.460 2.180 ;
        RECT 0.580 1.550 0.780 1.750 ;
        RECT 1.840 1.550 2.040 1.750 ;
        RECT 0.160 0.590 0.360 0.790 ;
        RECT 1.420 0.590 1.620 0.790 ;
        RECT 5.260 1.550 5.460 1.750 ;
        RECT 4.420 0.590 4.620 0.790 ;
        RECT 6.620 2.880 6.820 3.080 ;
        RECT 7.880 2.880 8.080 3.080 ;
        RECT 7.460 1.980 7.660 2.180 ;
        RECT 6.200 0.590 6.400 0.790 ;
        RECT 8.820 2.880 9.020 3.080 ;
        RECT 10.080 2.880 10.280 3.080 ;
        RECT 11.340 1.980 11.540 2.180 ;
        RECT 10.500 1.550 10.700 1.750 ;
        RECT 8.400 0.590 8.600 0.790 ;
        RECT 9.660 0.590 9.860 0.790 ;
  END
END ox_sdff_1
END LIBRARY
