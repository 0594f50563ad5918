VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO edff_1
  CLASS CORE ;
  FOREIGN edff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ivmon_dbl ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.975 0.765 11.145 1.275 ;
        RECT 10.365 1.105 10.975 1.275 ;
        RECT 11.145 1.105 11.225 1.275 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.605 1.105 5.455 1.275 ;
        RECT 5.455 1.105 5.625 3.910 ;
        RECT 5.935 4.845 6.105 5.185 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
        RECT 0.000 5.200 11.960 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.960 1.305 ;
        RECT 0.000 4.135 11.960 5.440 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.150 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.960 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.705 0.255 0.825 0.595 ;
        RECT 0.655 0.255 0.705 1.360 ;
        RECT 0.085 0.425 0.535 0.595 ;
        RECT 0.825 0.425 0.945 0.595 ;
        RECT 0.535 0.425 0.655 1.360 ;
        RECT 1.015 1.530 1.135 1.700 ;
        RECT 1.135 1.530 1.330 3.910 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.530 0.345 3.910 ;
        RECT 1.495 4.080 1.665 4.675 ;
        RECT 0.765 4.505 1.495 4.675 ;
        RECT 0.175 4.845 0.345 5.185 ;
    END
  END ERR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.135 0.085 ;
        RECT 1.305 -0.085 4.495 0.085 ;
        RECT 4.665 -0.085 7.375 0.085 ;
        RECT 7.545 -0.085 9.775 0.085 ;
        RECT 9.945 -0.085 10.735 0.085 ;
        RECT 10.930 -0.085 11.960 0.085 ;
        RECT 1.135 -0.085 1.305 0.595 ;
        RECT 4.495 -0.085 4.665 0.595 ;
        RECT 7.375 -0.085 7.545 0.595 ;
        RECT 9.775 -0.085 9.945 0.595 ;
        RECT 10.735 -0.085 10.930 0.595 ;
        RECT 2.575 0.255 2.745 0.595 ;
        RECT 3.055 0.255 3.225 0.595 ;
        RECT 3.510 0.255 3.705 0.595 ;
        RECT 4.065 0.255 4.210 0.595 ;
        RECT 7.830 0.255 8.025 0.595 ;
        RECT 8.385 0.255 8.530 0.595 ;
        RECT 8.815 0.255 8.985 0.595 ;
        RECT 10.230 0.255 10.425 0.595 ;
        RECT 11.215 0.255 11.455 0.595 ;
        RECT 4.015 0.255 4.065 1.020 ;
        RECT 11.455 0.255 11.625 1.360 ;
        RECT 8.335 0.255 8.385 3.995 ;
        RECT 3.895 0.340 4.015 1.020 ;
        RECT 2.145 0.425 2.575 0.595 ;
        RECT 4.975 0.425 6.175 0.595 ;
        RECT 10.135 0.425 10.230 0.595 ;
        RECT 6.175 0.425 6.345 0.935 ;
        RECT 9.345 0.425 9.465 0.935 ;
        RECT 9.295 0.425 9.345 1.020 ;
        RECT 1.975 0.425 2.095 1.700 ;
        RECT 8.215 0.425 8.335 1.955 ;
        RECT 2.095 0.425 2.145 3.910 ;
        RECT 1.065 0.765 1.375 0.935 ;
        RECT 4.425 0.765 5.815 0.935 ;
        RECT 9.225 0.765 9.295 1.020 ;
        RECT 0.895 0.765 1.065 1.105 ;
        RECT 1.375 0.765 1.545 1.105 ;
        RECT 2.335 0.765 2.505 1.105 ;
        RECT 3.295 0.765 3.465 1.105 ;
        RECT 7.615 0.765 7.785 1.105 ;
        RECT 8.575 0.765 8.745 1.105 ;
        RECT 10.015 0.765 10.185 1.105 ;
        RECT 7.135 0.765 7.305 1.275 ;
        RECT 2.815 0.765 2.985 1.360 ;
        RECT 4.255 0.765 4.425 1.360 ;
        RECT 5.815 0.765 5.985 1.360 ;
        RECT 9.175 0.765 9.225 1.360 ;
        RECT 1.545 0.850 1.785 1.020 ;
        RECT 3.705 0.850 3.895 1.020 ;
        RECT 3.465 0.850 3.535 1.105 ;
        RECT 9.055 0.850 9.175 1.360 ;
        RECT 3.535 0.850 3.705 2.210 ;
        RECT 9.945 0.935 10.015 1.105 ;
        RECT 9.825 0.935 9.945 1.190 ;
        RECT 9.775 0.935 9.825 1.360 ;
        RECT 9.655 1.020 9.775 1.360 ;
        RECT 7.015 1.105 7.135 1.275 ;
        RECT 3.895 1.190 4.255 1.360 ;
        RECT 5.985 1.190 6.225 1.360 ;
        RECT 9.585 1.190 9.655 1.360 ;
        RECT 9.465 1.190 9.585 1.700 ;
        RECT 9.415 1.190 9.465 4.080 ;
        RECT 10.930 1.530 11.025 1.700 ;
        RECT 7.375 1.530 7.545 2.805 ;
        RECT 0.630 1.530 0.825 3.910 ;
        RECT 1.615 1.530 1.785 3.910 ;
        RECT 2.145 1.530 2.265 3.910 ;
        RECT 2.575 1.530 2.745 3.910 ;
        RECT 3.055 1.530 3.225 3.910 ;
        RECT 4.015 1.530 4.185 3.910 ;
        RECT 4.470 1.530 4.665 3.910 ;
        RECT 5.145 1.530 5.170 3.910 ;
        RECT 5.935 1.530 6.105 3.910 ;
        RECT 6.895 1.530 7.065 3.910 ;
        RECT 7.830 1.530 8.025 3.910 ;
        RECT 8.505 1.530 8.530 3.910 ;
        RECT 8.815 1.530 8.985 3.910 ;
        RECT 9.775 1.530 9.945 3.910 ;
        RECT 10.230 1.530 10.425 3.910 ;
        RECT 10.905 1.530 10.930 3.910 ;
        RECT 11.215 1.530 11.385 3.910 ;
        RECT 8.385 1.530 8.505 3.995 ;
        RECT 5.025 1.530 5.145 4.080 ;
        RECT 9.345 1.530 9.415 4.080 ;
        RECT 10.785 1.530 10.905 4.165 ;
        RECT 4.975 1.530 5.025 4.250 ;
        RECT 10.735 1.530 10.785 4.250 ;
        RECT 9.295 1.530 9.345 5.185 ;
        RECT 11.575 2.040 11.695 3.230 ;
        RECT 11.695 2.040 11.745 5.015 ;
        RECT 10.135 2.125 10.230 2.295 ;
        RECT 6.295 2.125 6.465 3.315 ;
        RECT 11.745 3.060 11.865 5.015 ;
        RECT 7.375 3.315 7.545 5.185 ;
        RECT 3.655 3.400 3.775 4.250 ;
        RECT 3.775 3.400 3.825 4.675 ;
        RECT 6.585 3.570 6.705 3.825 ;
        RECT 6.415 3.570 6.585 3.910 ;
        RECT 6.105 3.655 6.415 3.825 ;
        RECT 8.215 3.825 8.335 3.995 ;
        RECT 4.855 3.910 4.975 4.250 ;
        RECT 9.175 3.910 9.295 5.015 ;
        RECT 10.615 3.995 10.735 4.250 ;
        RECT 4.665 4.080 4.855 4.250 ;
        RECT 10.305 4.080 10.615 4.250 ;
        RECT 10.185 4.080 10.305 4.335 ;
        RECT 0.415 4.080 0.585 4.675 ;
        RECT 3.825 4.080 3.945 4.675 ;
        RECT 4.495 4.080 4.665 4.675 ;
        RECT 10.135 4.080 10.185 4.675 ;
        RECT 2.025 4.165 2.385 4.335 ;
        RECT 8.815 4.165 8.985 4.420 ;
        RECT 5.575 4.165 5.695 4.505 ;
        RECT 11.145 4.165 11.265 4.505 ;
        RECT 1.855 4.165 2.025 4.675 ;
        RECT 3.295 4.165 3.465 4.675 ;
        RECT 5.695 4.165 5.745 4.675 ;
        RECT 10.015 4.165 10.135 4.675 ;
        RECT 11.095 4.165 11.145 4.675 ;
        RECT 8.745 4.250 8.815 4.420 ;
        RECT 8.575 4.250 8.745 4.675 ;
        RECT 9.535 4.250 9.705 4.675 ;
        RECT 7.735 4.250 7.905 5.185 ;
        RECT 6.345 4.335 6.655 4.505 ;
        RECT 5.215 4.335 5.385 4.675 ;
        RECT 5.745 4.335 5.865 4.675 ;
        RECT 6.175 4.335 6.345 4.675 ;
        RECT 6.655 4.335 6.895 4.675 ;
        RECT 8.095 4.335 8.265 4.675 ;
        RECT 10.975 4.335 11.095 4.675 ;
        RECT 6.895 4.335 7.065 4.845 ;
        RECT 6.055 4.420 6.175 4.590 ;
        RECT 4.975 4.505 5.215 4.675 ;
        RECT 8.265 4.505 8.575 4.675 ;
        RECT 10.545 4.505 10.975 4.675 ;
        RECT 10.425 4.505 10.545 5.100 ;
        RECT 10.375 4.505 10.425 5.185 ;
        RECT 2.265 4.590 2.385 5.100 ;
        RECT 2.215 4.590 2.265 5.185 ;
        RECT 4.185 4.845 4.975 5.015 ;
        RECT 8.985 4.845 9.175 5.015 ;
        RECT 11.385 4.845 11.695 5.015 ;
        RECT 2.095 4.845 2.215 5.185 ;
        RECT 4.015 4.845 4.185 5.185 ;
        RECT 4.975 4.845 5.145 5.185 ;
        RECT 5.455 4.845 5.625 5.185 ;
        RECT 6.415 4.845 6.585 5.185 ;
        RECT 8.335 4.845 8.505 5.185 ;
        RECT 8.815 4.845 8.985 5.185 ;
        RECT 9.345 4.845 9.465 5.185 ;
        RECT 10.230 4.845 10.375 5.185 ;
        RECT 10.735 4.845 10.930 5.185 ;
        RECT 11.215 4.845 11.385 5.185 ;
        RECT 0.655 4.845 0.825 5.525 ;
        RECT 1.615 4.845 1.785 5.525 ;
        RECT 3.535 4.845 3.705 5.525 ;
        RECT 9.775 4.845 9.945 5.525 ;
        RECT 6.585 5.015 7.375 5.185 ;
        RECT 7.905 5.015 8.335 5.185 ;
        RECT 0.000 5.355 0.655 5.525 ;
        RECT 0.825 5.355 1.615 5.525 ;
        RECT 1.785 5.355 3.535 5.525 ;
        RECT 3.705 5.355 9.775 5.525 ;
        RECT 9.945 5.355 11.960 5.525 ;
      LAYER met1 ;
        RECT 2.995 0.395 3.285 0.625 ;
        RECT 3.475 0.395 3.765 0.625 ;
        RECT 4.915 0.395 5.205 0.625 ;
        RECT 7.795 0.395 8.085 0.625 ;
        RECT 8.755 0.395 9.045 0.625 ;
        RECT 9.235 0.395 9.525 0.625 ;
        RECT 10.075 0.395 10.365 0.625 ;
        RECT 1.770 0.440 2.995 0.580 ;
        RECT 3.765 0.440 4.915 0.580 ;
        RECT 5.970 0.440 7.390 0.580 ;
        RECT 8.085 0.440 8.755 0.580 ;
        RECT 9.525 0.440 10.075 0.580 ;
        RECT 1.630 0.440 1.770 0.665 ;
        RECT 5.830 0.440 5.970 0.665 ;
        RECT 7.390 0.440 7.530 1.090 ;
        RECT 11.490 0.480 11.685 0.710 ;
        RECT 11.395 0.480 11.490 0.750 ;
        RECT 1.290 0.525 1.630 0.665 ;
        RECT 5.490 0.525 5.830 0.665 ;
        RECT 11.350 0.525 11.395 0.750 ;
        RECT 5.350 0.525 5.490 0.920 ;
        RECT 1.150 0.525 1.290 1.345 ;
        RECT 11.010 0.610 11.350 0.750 ;
        RECT 10.870 0.610 11.010 0.835 ;
        RECT 10.650 0.695 10.870 0.835 ;
        RECT 10.510 0.695 10.650 0.920 ;
        RECT 6.330 0.735 6.405 0.965 ;
        RECT 6.115 0.735 6.330 1.005 ;
        RECT 4.050 0.780 5.350 0.920 ;
        RECT 8.970 0.780 10.510 0.920 ;
        RECT 3.910 0.780 4.050 1.005 ;
        RECT 8.830 0.780 8.970 1.005 ;
        RECT 8.805 0.820 8.830 1.005 ;
        RECT 1.555 0.820 1.845 1.050 ;
        RECT 3.235 0.820 3.525 1.050 ;
        RECT 8.515 0.820 8.805 1.050 ;
        RECT 2.565 0.865 3.235 1.005 ;
        RECT 3.525 0.865 3.910 1.005 ;
        RECT 5.850 0.865 6.115 1.005 ;
        RECT 1.845 0.865 1.870 1.050 ;
        RECT 2.350 0.865 2.565 1.135 ;
        RECT 1.870 0.865 1.990 1.175 ;
        RECT 1.990 0.865 2.010 1.430 ;
        RECT 5.710 0.865 5.850 1.600 ;
        RECT 7.530 0.905 7.555 1.090 ;
        RECT 2.275 0.905 2.350 1.135 ;
        RECT 7.555 0.905 7.845 1.135 ;
        RECT 2.010 1.035 2.130 1.430 ;
        RECT 6.955 1.075 7.030 1.305 ;
        RECT 7.030 1.075 7.150 1.515 ;
        RECT 7.150 1.075 7.245 1.600 ;
        RECT 11.610 1.130 11.655 1.420 ;
        RECT 11.425 1.130 11.610 1.600 ;
        RECT 0.475 1.160 0.765 1.390 ;
        RECT 4.050 1.160 4.125 1.390 ;
        RECT 5.995 1.160 6.070 1.390 ;
        RECT 8.995 1.160 9.190 1.390 ;
        RECT 2.755 1.160 3.045 1.430 ;
        RECT 3.835 1.160 4.050 1.430 ;
        RECT 6.070 1.160 6.190 1.430 ;
        RECT 9.190 1.160 9.285 1.430 ;
        RECT 6.190 1.160 6.285 1.770 ;
        RECT 1.290 1.205 1.390 1.345 ;
        RECT 0.765 1.205 0.790 1.390 ;
        RECT 9.285 1.205 9.330 1.430 ;
        RECT 0.790 1.205 0.930 1.685 ;
        RECT 1.390 1.205 1.530 1.770 ;
        RECT 2.130 1.290 2.755 1.430 ;
        RECT 3.045 1.290 3.835 1.430 ;
        RECT 8.250 1.290 8.590 1.430 ;
        RECT 9.330 1.290 9.670 1.430 ;
        RECT 8.110 1.290 8.250 1.600 ;
        RECT 8.590 1.290 8.730 1.685 ;
        RECT 6.285 1.290 6.330 1.770 ;
        RECT 9.670 1.290 9.790 1.855 ;
        RECT 9.790 1.290 9.810 1.940 ;
        RECT 7.245 1.375 7.290 1.600 ;
        RECT 5.205 1.460 5.710 1.600 ;
        RECT 7.290 1.460 8.110 1.600 ;
        RECT 11.085 1.460 11.425 1.600 ;
        RECT 10.870 1.460 11.085 1.730 ;
        RECT 4.990 1.460 5.205 1.900 ;
        RECT 0.930 1.500 0.955 1.685 ;
        RECT 0.955 1.500 1.245 1.730 ;
        RECT 10.795 1.500 10.870 1.730 ;
        RECT 8.730 1.545 8.755 1.685 ;
        RECT 8.755 1.545 8.970 1.815 ;
        RECT 2.515 1.585 2.805 1.815 ;
        RECT 8.970 1.585 9.045 1.815 ;
        RECT 9.235 1.585 9.525 1.815 ;
        RECT 1.530 1.630 2.515 1.770 ;
        RECT 6.330 1.630 6.430 1.770 ;
        RECT 9.045 1.630 9.235 1.770 ;
        RECT 6.430 1.630 6.570 1.940 ;
        RECT 2.995 1.670 3.285 1.900 ;
        RECT 4.915 1.670 4.990 1.900 ;
        RECT 3.285 1.715 4.915 1.855 ;
        RECT 9.810 1.715 9.930 1.940 ;
        RECT 8.155 1.755 8.445 1.985 ;
        RECT 6.570 1.800 8.155 1.940 ;
        RECT 9.930 1.800 10.510 1.940 ;
        RECT 10.510 1.800 10.650 2.025 ;
        RECT 10.650 1.885 11.230 2.025 ;
        RECT 11.230 1.885 11.370 2.195 ;
        RECT 3.475 2.010 3.765 2.240 ;
        RECT 4.435 2.010 4.725 2.240 ;
        RECT 11.515 2.010 11.805 2.240 ;
        RECT 3.765 2.055 4.435 2.195 ;
        RECT 11.370 2.055 11.515 2.195 ;
        RECT 6.235 2.095 6.525 2.325 ;
        RECT 10.075 2.095 10.365 2.325 ;
        RECT 6.525 2.140 10.075 2.280 ;
        RECT 6.330 3.115 6.525 3.345 ;
        RECT 6.235 3.115 6.330 3.385 ;
        RECT 6.190 3.160 6.235 3.385 ;
        RECT 5.850 3.245 6.190 3.385 ;
        RECT 7.890 3.245 10.990 3.385 ;
        RECT 10.990 3.245 11.130 3.470 ;
        RECT 5.710 3.245 5.850 3.555 ;
        RECT 7.750 3.245 7.890 3.555 ;
        RECT 7.530 3.285 7.605 3.555 ;
        RECT 7.315 3.285 7.530 3.640 ;
        RECT 11.130 3.330 11.470 3.470 ;
        RECT 11.470 3.330 11.590 3.555 ;
        RECT 11.590 3.330 11.610 3.895 ;
        RECT 2.035 3.370 2.325 3.600 ;
        RECT 3.595 3.370 3.885 3.600 ;
        RECT 2.325 3.415 3.595 3.555 ;
        RECT 4.890 3.415 5.710 3.555 ;
        RECT 7.605 3.415 7.750 3.555 ;
        RECT 11.610 3.415 11.710 3.895 ;
        RECT 4.750 3.415 4.890 4.320 ;
        RECT 11.710 3.415 11.730 4.320 ;
        RECT 6.765 3.500 7.315 3.640 ;
        RECT 6.550 3.500 6.765 3.770 ;
        RECT 6.475 3.540 6.550 3.770 ;
        RECT 10.195 3.540 10.390 3.770 ;
        RECT 10.390 3.540 10.485 3.810 ;
        RECT 9.930 3.585 10.195 3.725 ;
        RECT 10.485 3.585 10.530 3.810 ;
        RECT 9.790 3.585 9.930 3.895 ;
        RECT 0.210 3.625 0.405 3.855 ;
        RECT 0.115 3.625 0.210 5.045 ;
        RECT 10.530 3.670 11.110 3.810 ;
        RECT 11.110 3.670 11.250 4.365 ;
        RECT 0.070 3.670 0.115 5.000 ;
        RECT 2.515 3.710 2.805 3.940 ;
        RECT 3.210 3.710 3.285 3.940 ;
        RECT 5.395 3.710 5.685 3.940 ;
        RECT 3.090 3.710 3.210 3.980 ;
        RECT 2.995 3.710 3.090 4.320 ;
        RECT 1.050 3.755 2.515 3.895 ;
        RECT 5.685 3.755 6.190 3.895 ;
        RECT 9.210 3.755 9.790 3.895 ;
        RECT 0.910 3.755 1.050 4.065 ;
        RECT 6.190 3.755 6.330 4.150 ;
        RECT 11.730 3.755 11.850 4.235 ;
        RECT 9.070 3.755 9.210 4.320 ;
        RECT 8.155 3.795 8.445 4.025 ;
        RECT 8.010 3.840 8.155 3.980 ;
        RECT 2.950 3.840 2.995 4.320 ;
        RECT 7.965 3.840 8.010 4.405 ;
        RECT 7.870 3.840 7.965 4.450 ;
        RECT 0.690 3.925 0.910 4.065 ;
        RECT 0.645 3.925 0.690 4.150 ;
        RECT 0.550 3.925 0.645 4.280 ;
        RECT 6.330 4.010 6.430 4.150 ;
        RECT 0.430 4.010 0.550 4.280 ;
        RECT 6.450 4.010 6.570 4.915 ;
        RECT 6.430 4.010 6.450 5.000 ;
        RECT 0.355 4.050 0.430 4.280 ;
        RECT 1.435 4.050 1.725 4.280 ;
        RECT 1.725 4.095 1.870 4.235 ;
        RECT 3.690 4.095 4.030 4.235 ;
        RECT 5.130 4.095 5.470 4.235 ;
        RECT 9.930 4.095 10.750 4.235 ;
        RECT 3.550 4.095 3.690 4.320 ;
        RECT 4.030 4.095 4.170 4.320 ;
        RECT 4.890 4.095 5.130 4.320 ;
        RECT 5.470 4.095 5.515 4.320 ;
        RECT 9.790 4.095 9.930 4.320 ;
        RECT 11.610 4.095 11.710 4.320 ;
        RECT 5.515 4.095 5.610 4.365 ;
        RECT 11.590 4.095 11.610 4.660 ;
        RECT 1.870 4.095 2.010 5.000 ;
        RECT 10.750 4.095 10.890 5.045 ;
        RECT 3.525 4.135 3.550 4.320 ;
        RECT 9.045 4.135 9.070 4.320 ;
        RECT 2.155 4.135 2.445 4.365 ;
        RECT 3.235 4.135 3.525 4.365 ;
        RECT 5.610 4.135 5.805 4.365 ;
        RECT 8.755 4.135 9.045 4.365 ;
        RECT 11.035 4.135 11.110 4.365 ;
        RECT 11.250 4.135 11.325 4.365 ;
        RECT 2.445 4.180 2.950 4.320 ;
        RECT 4.170 4.180 4.750 4.320 ;
        RECT 9.765 4.180 9.790 4.320 ;
        RECT 9.550 4.180 9.765 4.450 ;
        RECT 11.470 4.180 11.590 4.660 ;
        RECT 7.675 4.220 7.870 4.450 ;
        RECT 9.475 4.220 9.550 4.450 ;
        RECT 6.090 4.390 6.285 4.620 ;
        RECT 5.995 4.390 6.090 4.660 ;
        RECT 5.950 4.435 5.995 4.660 ;
        RECT 3.810 4.475 4.005 4.705 ;
        RECT 4.650 4.475 4.725 4.705 ;
        RECT 4.915 4.475 5.205 4.705 ;
        RECT 10.050 4.475 10.245 4.705 ;
        RECT 9.955 4.475 10.050 4.745 ;
        RECT 3.715 4.475 3.810 4.915 ;
        RECT 4.435 4.475 4.510 4.915 ;
        RECT 4.510 4.475 4.650 5.000 ;
        RECT 5.205 4.520 5.950 4.660 ;
        RECT 10.890 4.520 11.470 4.660 ;
        RECT 9.910 4.520 9.955 4.745 ;
        RECT 3.670 4.520 3.715 4.915 ;
        RECT 4.390 4.520 4.435 4.915 ;
        RECT 2.155 4.560 2.445 4.790 ;
        RECT 2.445 4.605 3.070 4.745 ;
        RECT 9.210 4.605 9.910 4.745 ;
        RECT 3.070 4.605 3.210 4.915 ;
        RECT 9.070 4.605 9.210 4.915 ;
        RECT 6.835 4.645 7.125 4.875 ;
        RECT 7.125 4.690 7.150 4.875 ;
        RECT 7.150 4.690 7.290 4.915 ;
        RECT 3.210 4.775 3.670 4.915 ;
        RECT 7.290 4.775 9.070 4.915 ;
        RECT 6.310 4.775 6.430 5.000 ;
        RECT 0.210 4.815 0.405 5.045 ;
        RECT 5.395 4.815 5.685 5.045 ;
        RECT 5.875 4.815 6.165 5.045 ;
        RECT 10.675 4.815 10.750 5.045 ;
        RECT 10.890 4.815 10.965 5.045 ;
        RECT 0.405 4.860 1.870 5.000 ;
        RECT 4.650 4.860 5.395 5.000 ;
        RECT 6.165 4.860 6.310 5.000 ;
  END
END edff_1
END LIBRARY
