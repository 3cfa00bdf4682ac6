# case_dff2_1_boxed_q0: gcs_dff2_1 as gcs build drew it at da1c4f7, renamed; its pin Q0 has no OpenROAD access point
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_dff2_1_boxed_q0
  CLASS CORE ;
  FOREIGN case_dff2_1_boxed_q0 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.700 BY 2.380 ;
  SYMMETRY X Y ;
  SITE gcs7t ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.394500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.315 1.095 ;
        RECT 0.145 0.765 0.545 1.095 ;
        RECT 0.375 0.765 0.545 1.095 ;
    END
  END CK
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.368200 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.255 2.615 0.595 ;
        RECT 4.745 1.445 4.915 1.615 ;
        RECT 4.745 1.445 5.145 1.615 ;
        RECT 4.975 1.265 5.145 1.955 ;
      LAYER met1 ;
        RECT 1.080 0.440 1.220 0.920 ;
        RECT 1.080 0.440 1.450 0.580 ;
        RECT 1.080 0.780 1.220 1.260 ;
        RECT 1.080 1.120 1.450 1.260 ;
        RECT 1.310 0.440 1.680 0.580 ;
        RECT 1.310 1.120 1.680 1.260 ;
        RECT 1.540 0.440 1.910 0.580 ;
        RECT 1.540 1.120 1.910 1.260 ;
        RECT 1.770 0.440 2.140 0.580 ;
        RECT 1.770 1.120 2.140 1.260 ;
        RECT 2.000 0.440 2.370 0.580 ;
        RECT 2.000 1.120 2.370 1.260 ;
        RECT 2.230 0.440 2.600 0.580 ;
        RECT 2.230 1.120 2.600 1.260 ;
        RECT 2.385 0.395 2.675 0.625 ;
        RECT 2.460 1.120 2.830 1.260 ;
        RECT 2.690 1.120 3.060 1.260 ;
        RECT 2.920 1.120 3.290 1.260 ;
        RECT 3.150 1.120 3.520 1.260 ;
        RECT 3.380 1.120 3.750 1.260 ;
        RECT 3.610 1.120 3.980 1.260 ;
        RECT 3.840 1.120 3.980 1.600 ;
        RECT 3.840 1.460 4.210 1.600 ;
        RECT 4.070 1.460 4.440 1.600 ;
        RECT 4.300 1.460 4.670 1.600 ;
        RECT 4.530 1.460 4.900 1.600 ;
        RECT 4.685 1.415 4.975 1.645 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.368200 ;
    PORT
      LAYER li1 ;
        RECT 11.185 1.265 11.355 1.955 ;
        RECT 12.335 1.445 12.505 1.615 ;
        RECT 12.335 1.445 12.735 1.615 ;
        RECT 12.565 0.425 12.735 0.595 ;
        RECT 12.565 0.425 12.735 1.095 ;
        RECT 12.565 0.425 12.965 0.595 ;
        RECT 12.565 0.765 12.735 1.095 ;
        RECT 12.565 0.765 12.735 1.615 ;
        RECT 12.565 1.445 12.735 1.615 ;
        RECT 12.795 0.425 12.965 0.595 ;
        RECT 12.795 0.425 13.195 0.595 ;
        RECT 13.025 0.425 13.195 0.595 ;
        RECT 13.025 0.425 13.425 0.595 ;
        RECT 13.255 0.255 13.425 0.595 ;
      LAYER met1 ;
        RECT 11.125 1.755 11.415 1.985 ;
        RECT 11.200 1.800 11.570 1.940 ;
        RECT 11.430 1.800 11.800 1.940 ;
        RECT 11.660 1.800 12.030 1.940 ;
        RECT 11.890 1.800 12.260 1.940 ;
        RECT 12.120 1.460 12.260 1.940 ;
        RECT 12.120 1.460 12.490 1.600 ;
        RECT 12.190 1.460 12.420 1.645 ;
        RECT 12.275 1.415 12.565 1.645 ;
    END
  END D1
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.368200 ;
    PORT
      LAYER li1 ;
        RECT 10.495 0.255 10.665 0.595 ;
        RECT 10.495 0.425 10.895 0.595 ;
        RECT 10.495 1.265 10.665 1.955 ;
        RECT 10.495 1.265 10.895 1.615 ;
        RECT 10.495 1.445 10.895 1.615 ;
        RECT 10.495 1.785 10.895 1.955 ;
        RECT 10.725 0.425 10.895 0.595 ;
        RECT 10.725 0.425 10.895 1.095 ;
        RECT 10.725 0.765 10.895 1.095 ;
        RECT 10.725 0.765 10.895 1.615 ;
        RECT 10.725 1.445 10.895 1.615 ;
        RECT 10.725 1.785 10.895 1.955 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.368200 ;
    PORT
      LAYER li1 ;
        RECT 19.925 0.425 20.095 0.595 ;
        RECT 19.925 0.425 20.325 0.595 ;
        RECT 20.155 0.255 20.325 0.595 ;
        RECT 20.155 0.425 20.325 1.095 ;
        RECT 20.155 0.765 20.325 1.095 ;
        RECT 20.155 0.765 20.325 1.615 ;
        RECT 20.155 1.265 20.325 1.955 ;
    END
  END Q1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 20.700 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.145 2.295 0.315 2.465 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 20.700 2.620 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 20.700 0.085 ;
        RECT 0.375 0.000 0.545 0.595 ;
        RECT 1.295 0.000 1.465 0.595 ;
        RECT 4.975 0.000 5.145 0.595 ;
        RECT 8.885 0.000 9.055 0.595 ;
        RECT 10.035 0.000 10.205 0.595 ;
        RECT 11.185 0.000 11.355 0.595 ;
        RECT 15.325 0.000 15.495 0.595 ;
        RECT 19.465 0.000 19.635 0.595 ;
        RECT 0.835 0.255 1.005 0.595 ;
        RECT 1.755 0.255 1.925 0.595 ;
        RECT 2.905 0.255 3.075 0.595 ;
        RECT 6.815 0.255 6.985 0.595 ;
        RECT 7.735 0.255 7.905 0.595 ;
        RECT 8.425 0.255 8.595 0.595 ;
        RECT 9.575 0.255 9.745 0.595 ;
        RECT 11.645 0.255 11.815 0.595 ;
        RECT 13.715 0.255 13.885 0.595 ;
        RECT 14.175 0.255 14.345 0.595 ;
        RECT 14.865 0.255 15.035 0.595 ;
        RECT 16.705 0.255 16.875 0.595 ;
        RECT 17.395 0.255 17.565 0.595 ;
        RECT 17.855 0.255 18.025 0.595 ;
        RECT 18.315 0.255 18.485 0.595 ;
        RECT 19.005 0.255 19.175 0.595 ;
        RECT 0.835 0.425 1.005 1.095 ;
        RECT 1.755 0.425 2.155 0.595 ;
        RECT 1.985 0.425 2.155 0.595 ;
        RECT 1.985 0.425 2.155 1.095 ;
        RECT 3.365 0.425 3.535 0.595 ;
        RECT 3.365 0.425 3.535 1.095 ;
        RECT 6.125 0.425 6.295 0.595 ;
        RECT 6.125 0.425 6.295 1.095 ;
        RECT 6.125 0.425 6.525 0.595 ;
        RECT 6.355 0.425 6.525 0.595 ;
        RECT 6.355 0.425 6.755 0.595 ;
        RECT 6.585 0.425 6.755 0.595 ;
        RECT 6.585 0.425 6.985 0.595 ;
        RECT 7.275 0.425 7.445 0.595 ;
        RECT 7.275 0.425 7.445 1.095 ;
        RECT 7.275 0.425 7.675 0.595 ;
        RECT 7.505 0.425 7.675 0.595 ;
        RECT 7.505 0.425 7.905 0.595 ;
        RECT 8.195 0.425 8.365 0.595 ;
        RECT 8.195 0.425 8.365 1.095 ;
        RECT 8.195 0.425 8.595 0.595 ;
        RECT 9.345 0.425 9.515 0.595 ;
        RECT 9.345 0.425 9.515 1.095 ;
        RECT 9.345 0.425 9.745 0.595 ;
        RECT 11.645 0.425 12.045 0.595 ;
        RECT 11.875 0.425 12.045 0.595 ;
        RECT 11.875 0.425 12.275 0.595 ;
        RECT 12.105 0.425 12.275 0.595 ;
        RECT 13.715 0.425 13.885 1.095 ;
        RECT 14.635 0.425 14.805 0.595 ;
        RECT 14.635 0.425 14.805 1.095 ;
        RECT 14.635 0.425 15.035 0.595 ;
        RECT 14.635 0.425 15.035 1.095 ;
        RECT 14.865 0.425 15.035 1.095 ;
        RECT 15.785 0.425 15.955 0.595 ;
        RECT 15.785 0.425 16.185 0.595 ;
        RECT 16.015 0.425 16.185 0.595 ;
        RECT 16.015 0.425 16.415 0.595 ;
        RECT 16.245 0.425 16.415 0.595 ;
        RECT 16.245 0.425 16.645 0.595 ;
        RECT 16.475 0.425 16.645 0.595 ;
        RECT 16.475 0.425 16.875 0.595 ;
        RECT 17.395 0.425 17.565 1.095 ;
        RECT 17.855 0.425 18.025 1.095 ;
        RECT 18.775 0.425 18.945 0.595 ;
        RECT 18.775 0.425 18.945 1.095 ;
        RECT 18.775 0.425 19.175 0.595 ;
        RECT 0.835 0.765 1.005 1.095 ;
        RECT 0.835 0.765 1.005 1.615 ;
        RECT 1.525 0.765 1.695 1.095 ;
        RECT 1.985 0.765 2.155 1.095 ;
        RECT 1.985 0.765 2.155 1.615 ;
        RECT 2.905 0.765 3.075 1.095 ;
        RECT 2.905 0.765 3.075 1.615 ;
        RECT 3.365 0.765 3.535 1.095 ;
        RECT 3.365 0.765 3.535 1.615 ;
        RECT 3.825 0.765 3.995 1.095 ;
        RECT 3.825 0.765 3.995 1.615 ;
        RECT 4.285 0.765 4.455 1.095 ;
        RECT 4.285 0.765 4.455 1.615 ;
        RECT 4.975 0.765 5.145 1.095 ;
        RECT 5.665 0.765 5.835 1.095 ;
        RECT 6.125 0.765 6.295 1.095 ;
        RECT 6.125 0.765 6.295 1.615 ;
        RECT 6.815 0.765 6.985 1.095 ;
        RECT 6.815 0.765 6.985 1.615 ;
        RECT 7.275 0.765 7.445 1.095 ;
        RECT 7.275 0.765 7.445 1.615 ;
        RECT 7.735 0.765 7.905 1.095 ;
        RECT 8.195 0.765 8.365 1.095 ;
        RECT 8.195 0.765 8.365 1.615 ;
        RECT 8.655 0.765 8.825 1.095 ;
        RECT 9.115 0.765 9.285 1.095 ;
        RECT 9.115 0.765 9.515 1.095 ;
        RECT 9.345 0.765 9.515 1.095 ;
        RECT 9.345 0.765 9.515 1.615 ;
        RECT 9.795 0.765 9.965 1.095 ;
        RECT 9.795 0.765 9.975 1.095 ;
        RECT 9.805 0.765 9.975 1.095 ;
        RECT 10.265 0.765 10.435 1.095 ;
        RECT 10.265 0.765 10.445 1.095 ;
        RECT 10.275 0.765 10.445 1.095 ;
        RECT 11.185 0.765 11.355 1.095 ;
        RECT 11.645 0.765 11.815 1.095 ;
        RECT 11.645 0.765 12.045 1.095 ;
        RECT 11.875 0.765 12.045 1.095 ;
        RECT 13.255 0.765 13.425 1.095 ;
        RECT 13.715 0.765 13.885 1.095 ;
        RECT 13.715 0.765 13.885 1.615 ;
        RECT 14.635 0.765 14.805 1.095 ;
        RECT 14.635 0.765 15.035 1.095 ;
        RECT 14.865 0.765 15.035 1.095 ;
        RECT 14.865 0.765 15.265 1.095 ;
        RECT 15.095 0.765 15.265 1.095 ;
        RECT 15.095 0.765 15.495 1.095 ;
        RECT 15.325 0.765 15.495 1.095 ;
        RECT 15.325 0.765 15.495 1.615 ;
        RECT 15.775 0.765 15.945 1.095 ;
        RECT 15.775 0.765 15.955 1.095 ;
        RECT 15.785 0.765 15.955 1.095 ;
        RECT 15.785 0.765 15.955 1.615 ;
        RECT 16.245 0.765 16.415 1.095 ;
        RECT 16.245 0.765 16.425 1.095 ;
        RECT 16.255 0.765 16.425 1.095 ;
        RECT 16.935 0.765 17.105 1.095 ;
        RECT 17.395 0.765 17.565 1.095 ;
        RECT 17.855 0.765 18.025 1.095 ;
        RECT 17.855 0.765 18.025 1.615 ;
        RECT 18.765 0.765 18.935 1.095 ;
        RECT 18.765 0.765 18.945 1.095 ;
        RECT 18.775 0.765 18.945 1.095 ;
        RECT 18.775 0.765 18.945 1.615 ;
        RECT 19.235 0.765 19.405 1.095 ;
        RECT 19.235 0.765 19.415 1.095 ;
        RECT 19.245 0.765 19.415 1.095 ;
        RECT 0.375 1.265 0.545 2.380 ;
        RECT 0.835 1.265 1.005 1.955 ;
        RECT 1.295 1.265 1.465 2.380 ;
        RECT 1.755 1.265 1.925 1.955 ;
        RECT 1.755 1.265 2.155 1.615 ;
        RECT 2.445 1.265 2.615 2.380 ;
        RECT 3.825 1.265 3.995 1.615 ;
        RECT 5.665 1.265 5.835 1.955 ;
        RECT 6.125 1.265 6.295 1.615 ;
        RECT 7.735 1.265 7.905 2.380 ;
        RECT 8.195 1.265 8.595 1.615 ;
        RECT 8.425 1.265 8.595 1.615 ;
        RECT 8.885 1.265 9.055 2.380 ;
        RECT 9.345 1.265 9.745 1.615 ;
        RECT 9.575 1.265 9.745 1.955 ;
        RECT 10.035 1.265 10.205 2.380 ;
        RECT 11.645 1.265 11.815 1.955 ;
        RECT 13.255 1.265 13.425 2.380 ;
        RECT 14.175 1.265 14.345 1.615 ;
        RECT 14.865 1.265 15.035 2.380 ;
        RECT 15.325 1.265 15.495 1.955 ;
        RECT 16.705 1.265 16.875 1.955 ;
        RECT 17.395 1.265 17.565 2.380 ;
        RECT 18.315 1.265 18.485 1.615 ;
        RECT 18.775 1.265 19.175 1.615 ;
        RECT 19.005 1.265 19.175 1.615 ;
        RECT 19.465 1.265 19.635 2.380 ;
        RECT 1.755 1.445 2.155 1.615 ;
        RECT 1.985 1.445 2.155 1.615 ;
        RECT 2.905 1.445 3.075 1.615 ;
        RECT 2.905 1.445 3.305 1.615 ;
        RECT 3.135 1.445 3.305 1.615 ;
        RECT 3.135 1.445 3.535 1.615 ;
        RECT 3.365 1.445 3.535 1.615 ;
        RECT 4.285 1.445 4.455 1.615 ;
        RECT 4.285 1.445 4.455 1.955 ;
        RECT 6.815 1.445 6.985 1.615 ;
        RECT 7.275 1.445 7.445 1.615 ;
        RECT 7.275 1.445 7.445 1.955 ;
        RECT 8.195 1.445 8.365 1.615 ;
        RECT 8.195 1.445 8.595 1.615 ;
        RECT 9.345 1.445 9.515 1.615 ;
        RECT 9.345 1.445 9.745 1.615 ;
        RECT 13.715 1.445 13.885 1.615 ;
        RECT 13.715 1.445 13.885 1.955 ;
        RECT 13.715 1.445 14.115 1.615 ;
        RECT 13.945 1.445 14.115 1.615 ;
        RECT 13.945 1.445 14.345 1.615 ;
        RECT 14.175 1.445 14.575 1.615 ;
        RECT 14.405 1.445 14.575 1.615 ;
        RECT 15.785 1.445 15.955 1.615 ;
        RECT 16.245 1.445 16.415 1.615 ;
        RECT 16.245 1.445 16.415 1.955 ;
        RECT 17.855 1.445 18.025 1.615 ;
        RECT 17.855 1.445 18.025 1.955 ;
        RECT 17.855 1.445 18.255 1.615 ;
        RECT 18.085 1.445 18.255 1.615 ;
        RECT 18.085 1.445 18.485 1.615 ;
        RECT 18.775 1.445 18.945 1.615 ;
        RECT 18.775 1.445 19.175 1.615 ;
        RECT 1.755 1.785 2.155 1.955 ;
        RECT 1.985 1.785 2.155 1.955 ;
        RECT 4.285 1.785 4.455 1.955 ;
        RECT 5.435 1.785 5.605 1.955 ;
        RECT 5.435 1.785 5.835 1.955 ;
        RECT 5.665 1.785 6.065 1.955 ;
        RECT 5.895 1.785 6.065 1.955 ;
        RECT 5.895 1.785 6.295 1.955 ;
        RECT 6.125 1.785 6.295 1.955 ;
        RECT 6.125 1.785 6.525 1.955 ;
        RECT 6.355 1.785 6.525 1.955 ;
        RECT 6.355 1.785 6.755 1.955 ;
        RECT 6.585 1.785 6.755 1.955 ;
        RECT 6.585 1.785 6.985 1.955 ;
        RECT 6.815 1.785 6.985 1.955 ;
        RECT 6.815 1.785 7.215 1.955 ;
        RECT 7.045 1.785 7.215 1.955 ;
        RECT 7.045 1.785 7.445 1.955 ;
        RECT 7.275 1.785 7.445 1.955 ;
        RECT 11.645 1.785 12.045 1.955 ;
        RECT 11.875 1.785 12.045 1.955 ;
        RECT 11.875 1.785 12.275 1.955 ;
        RECT 12.105 1.785 12.275 1.955 ;
        RECT 12.105 1.785 12.505 1.955 ;
        RECT 12.335 1.785 12.505 1.955 ;
        RECT 12.335 1.785 12.735 1.955 ;
        RECT 12.565 1.785 12.735 1.955 ;
        RECT 12.565 1.785 12.965 1.955 ;
        RECT 12.795 1.785 12.965 1.955 ;
        RECT 13.715 1.785 13.885 1.955 ;
        RECT 15.325 1.785 15.725 1.955 ;
        RECT 15.555 1.785 15.725 1.955 ;
        RECT 15.555 1.785 15.955 1.955 ;
        RECT 15.785 1.785 15.955 1.955 ;
        RECT 15.785 1.785 16.185 1.955 ;
        RECT 16.015 1.785 16.185 1.955 ;
        RECT 16.015 1.785 16.415 1.955 ;
        RECT 16.245 1.785 16.415 1.955 ;
        RECT 16.705 1.785 17.105 1.955 ;
        RECT 16.935 1.785 17.105 1.955 ;
        RECT 17.855 1.785 18.025 1.955 ;
        RECT 0.000 2.295 20.700 2.465 ;
      LAYER met1 ;
        RECT 2.845 0.395 3.135 0.625 ;
        RECT 3.305 0.395 3.595 0.625 ;
        RECT 6.755 0.395 7.045 0.625 ;
        RECT 12.045 0.395 12.335 0.625 ;
        RECT 14.115 0.395 14.405 0.625 ;
        RECT 15.725 0.395 16.015 0.625 ;
        RECT 18.255 0.395 18.545 0.625 ;
        RECT 2.920 0.440 3.060 0.920 ;
        RECT 3.380 0.440 3.750 0.580 ;
        RECT 3.610 0.440 3.980 0.580 ;
        RECT 3.840 0.440 4.210 0.580 ;
        RECT 4.070 0.440 4.440 0.580 ;
        RECT 4.300 0.440 4.670 0.580 ;
        RECT 4.530 0.440 4.670 0.920 ;
        RECT 5.220 0.440 5.360 0.920 ;
        RECT 5.220 0.440 5.590 0.580 ;
        RECT 5.450 0.440 5.820 0.580 ;
        RECT 5.680 0.440 6.050 0.580 ;
        RECT 5.910 0.440 6.280 0.580 ;
        RECT 6.140 0.440 6.280 0.920 ;
        RECT 6.830 0.440 7.200 0.580 ;
        RECT 7.060 0.440 7.430 0.580 ;
        RECT 7.290 0.440 7.660 0.580 ;
        RECT 7.520 0.440 7.890 0.580 ;
        RECT 7.750 0.440 8.120 0.580 ;
        RECT 7.980 0.440 8.350 0.580 ;
        RECT 8.210 0.440 8.580 0.580 ;
        RECT 8.440 0.440 8.810 0.580 ;
        RECT 8.670 0.440 8.810 0.920 ;
        RECT 8.670 0.440 9.040 0.580 ;
        RECT 8.900 0.440 9.270 0.580 ;
        RECT 9.130 0.440 9.500 0.580 ;
        RECT 9.360 0.440 9.730 0.580 ;
        RECT 9.590 0.440 9.960 0.580 ;
        RECT 9.820 0.440 10.190 0.580 ;
        RECT 10.050 0.440 10.420 0.580 ;
        RECT 10.280 0.440 10.420 0.920 ;
        RECT 10.740 0.440 10.880 0.920 ;
        RECT 10.740 0.440 11.110 0.580 ;
        RECT 10.970 0.440 11.340 0.580 ;
        RECT 11.200 0.440 11.570 0.580 ;
        RECT 11.430 0.440 11.800 0.580 ;
        RECT 11.660 0.440 11.800 0.920 ;
        RECT 12.120 0.440 12.490 0.580 ;
        RECT 12.350 0.440 12.720 0.580 ;
        RECT 12.580 0.440 12.950 0.580 ;
        RECT 12.810 0.440 13.180 0.580 ;
        RECT 13.040 0.440 13.410 0.580 ;
        RECT 13.270 0.440 13.640 0.580 ;
        RECT 13.500 0.440 13.870 0.580 ;
        RECT 13.730 0.440 14.100 0.580 ;
        RECT 13.960 0.440 14.330 0.580 ;
        RECT 15.800 0.440 16.170 0.580 ;
        RECT 16.030 0.440 16.400 0.580 ;
        RECT 16.260 0.440 16.630 0.580 ;
        RECT 16.490 0.440 16.860 0.580 ;
        RECT 16.720 0.440 17.090 0.580 ;
        RECT 16.950 0.440 17.320 0.580 ;
        RECT 17.180 0.440 17.550 0.580 ;
        RECT 17.410 0.440 17.780 0.580 ;
        RECT 17.640 0.440 18.010 0.580 ;
        RECT 17.870 0.440 18.240 0.580 ;
        RECT 18.100 0.440 18.470 0.580 ;
        RECT 1.465 0.735 1.755 0.965 ;
        RECT 3.765 0.735 4.055 0.965 ;
        RECT 4.915 0.735 5.205 0.965 ;
        RECT 5.060 0.735 5.290 0.920 ;
        RECT 5.605 0.735 5.895 0.965 ;
        RECT 7.675 0.735 7.965 0.965 ;
        RECT 8.595 0.735 8.885 0.965 ;
        RECT 9.055 0.735 9.345 0.965 ;
        RECT 9.745 0.735 10.035 0.965 ;
        RECT 10.205 0.735 10.495 0.965 ;
        RECT 11.125 0.735 11.415 0.965 ;
        RECT 11.585 0.735 11.875 0.965 ;
        RECT 13.195 0.735 13.485 0.965 ;
        RECT 16.185 0.735 16.475 0.965 ;
        RECT 16.875 0.735 17.165 0.965 ;
        RECT 17.335 0.735 17.625 0.965 ;
        RECT 19.175 0.735 19.465 0.965 ;
        RECT 1.540 0.780 1.910 0.920 ;
        RECT 1.770 0.780 2.140 0.920 ;
        RECT 2.000 0.780 2.370 0.920 ;
        RECT 2.230 0.780 2.600 0.920 ;
        RECT 2.460 0.780 2.830 0.920 ;
        RECT 2.690 0.780 3.060 0.920 ;
        RECT 2.920 0.780 3.290 0.920 ;
        RECT 3.150 0.780 3.520 0.920 ;
        RECT 3.380 0.780 3.750 0.920 ;
        RECT 3.610 0.780 3.980 0.920 ;
        RECT 4.530 0.780 4.670 1.260 ;
        RECT 4.990 0.780 5.360 0.920 ;
        RECT 5.680 0.780 5.820 1.260 ;
        RECT 6.140 0.780 6.510 0.920 ;
        RECT 6.370 0.780 6.740 0.920 ;
        RECT 6.600 0.780 6.970 0.920 ;
        RECT 6.830 0.780 7.200 0.920 ;
        RECT 7.060 0.780 7.430 0.920 ;
        RECT 7.290 0.780 7.660 0.920 ;
        RECT 7.520 0.780 7.890 0.920 ;
        RECT 7.750 0.780 8.120 0.920 ;
        RECT 7.980 0.780 8.350 0.920 ;
        RECT 8.210 0.780 8.350 1.260 ;
        RECT 9.130 0.780 9.270 1.260 ;
        RECT 9.590 0.780 9.730 1.260 ;
        RECT 9.590 0.780 9.960 0.920 ;
        RECT 9.660 0.780 9.890 0.965 ;
        RECT 10.740 0.780 10.880 1.260 ;
        RECT 11.200 0.780 11.340 1.260 ;
        RECT 13.270 0.780 13.640 0.920 ;
        RECT 13.500 0.780 13.870 0.920 ;
        RECT 13.730 0.780 14.100 0.920 ;
        RECT 13.960 0.780 14.330 0.920 ;
        RECT 14.190 0.780 14.560 0.920 ;
        RECT 14.420 0.780 14.790 0.920 ;
        RECT 14.650 0.780 15.020 0.920 ;
        RECT 14.880 0.780 15.250 0.920 ;
        RECT 15.110 0.780 15.480 0.920 ;
        RECT 15.340 0.780 15.710 0.920 ;
        RECT 15.570 0.780 15.940 0.920 ;
        RECT 15.800 0.780 16.170 0.920 ;
        RECT 16.030 0.780 16.400 0.920 ;
        RECT 16.950 0.780 17.090 1.260 ;
        RECT 17.410 0.780 17.550 1.260 ;
        RECT 18.560 0.780 18.700 1.260 ;
        RECT 18.560 0.780 18.930 0.920 ;
        RECT 18.790 0.780 19.160 0.920 ;
        RECT 19.020 0.780 19.390 0.920 ;
        RECT 4.530 1.120 4.900 1.260 ;
        RECT 4.760 1.120 5.130 1.260 ;
        RECT 4.990 1.120 5.360 1.260 ;
        RECT 5.220 1.120 5.590 1.260 ;
        RECT 5.450 1.120 5.820 1.260 ;
        RECT 5.680 1.120 6.050 1.260 ;
        RECT 5.910 1.120 6.280 1.260 ;
        RECT 6.140 1.120 6.280 1.600 ;
        RECT 8.210 1.120 8.580 1.260 ;
        RECT 8.440 1.120 8.810 1.260 ;
        RECT 8.670 1.120 9.040 1.260 ;
        RECT 8.900 1.120 9.270 1.260 ;
        RECT 9.590 1.120 9.730 1.600 ;
        RECT 9.590 1.120 9.960 1.260 ;
        RECT 9.820 1.120 10.190 1.260 ;
        RECT 10.050 1.120 10.420 1.260 ;
        RECT 10.280 1.120 10.650 1.260 ;
        RECT 10.510 1.120 10.880 1.260 ;
        RECT 11.200 1.120 11.340 1.600 ;
        RECT 11.200 1.120 11.570 1.260 ;
        RECT 11.430 1.120 11.800 1.260 ;
        RECT 11.660 1.120 12.030 1.260 ;
        RECT 11.890 1.120 12.260 1.260 ;
        RECT 12.120 1.120 12.490 1.260 ;
        RECT 12.350 1.120 12.720 1.260 ;
        RECT 12.580 1.120 12.950 1.260 ;
        RECT 12.810 1.120 13.180 1.260 ;
        RECT 13.040 1.120 13.410 1.260 ;
        RECT 13.270 1.120 13.640 1.260 ;
        RECT 13.500 1.120 13.870 1.260 ;
        RECT 13.730 1.120 14.100 1.260 ;
        RECT 13.960 1.120 14.330 1.260 ;
        RECT 14.190 1.120 14.560 1.260 ;
        RECT 14.420 1.120 14.790 1.260 ;
        RECT 14.650 1.120 15.020 1.260 ;
        RECT 14.880 1.120 15.250 1.260 ;
        RECT 15.110 1.120 15.480 1.260 ;
        RECT 15.340 1.120 15.710 1.260 ;
        RECT 15.570 1.120 15.940 1.260 ;
        RECT 15.800 1.120 16.170 1.260 ;
        RECT 16.030 1.120 16.400 1.260 ;
        RECT 16.260 1.120 16.630 1.260 ;
        RECT 16.490 1.120 16.860 1.260 ;
        RECT 16.720 1.120 17.090 1.260 ;
        RECT 17.410 1.120 17.550 1.600 ;
        RECT 18.330 1.120 18.470 1.600 ;
        RECT 18.330 1.120 18.700 1.260 ;
        RECT 0.775 1.415 1.065 1.645 ;
        RECT 2.845 1.415 3.135 1.645 ;
        RECT 6.755 1.415 7.045 1.645 ;
        RECT 8.135 1.415 8.425 1.645 ;
        RECT 14.345 1.415 14.635 1.645 ;
        RECT 15.725 1.415 16.015 1.645 ;
        RECT 16.185 1.415 16.475 1.645 ;
        RECT 18.255 1.415 18.545 1.645 ;
        RECT 0.850 1.460 1.220 1.600 ;
        RECT 1.080 1.460 1.450 1.600 ;
        RECT 1.310 1.460 1.680 1.600 ;
        RECT 1.540 1.460 1.910 1.600 ;
        RECT 1.770 1.460 2.140 1.600 ;
        RECT 2.000 1.460 2.370 1.600 ;
        RECT 2.230 1.460 2.600 1.600 ;
        RECT 2.460 1.460 2.830 1.600 ;
        RECT 2.690 1.460 3.060 1.600 ;
        RECT 6.140 1.460 6.510 1.600 ;
        RECT 6.370 1.460 6.510 1.940 ;
        RECT 6.830 1.460 7.200 1.600 ;
        RECT 7.060 1.460 7.430 1.600 ;
        RECT 7.290 1.460 7.660 1.600 ;
        RECT 7.520 1.460 7.890 1.600 ;
        RECT 7.750 1.460 8.120 1.600 ;
        RECT 7.980 1.460 8.350 1.600 ;
        RECT 9.130 1.460 9.270 1.940 ;
        RECT 9.130 1.460 9.500 1.600 ;
        RECT 9.360 1.460 9.730 1.600 ;
        RECT 10.280 1.460 10.420 1.940 ;
        RECT 10.280 1.460 10.650 1.600 ;
        RECT 10.510 1.460 10.880 1.600 ;
        RECT 10.740 1.460 11.110 1.600 ;
        RECT 10.970 1.460 11.340 1.600 ;
        RECT 14.420 1.460 14.790 1.600 ;
        RECT 14.650 1.460 15.020 1.600 ;
        RECT 14.880 1.460 15.250 1.600 ;
        RECT 15.110 1.460 15.480 1.600 ;
        RECT 15.340 1.460 15.710 1.600 ;
        RECT 15.570 1.460 15.940 1.600 ;
        RECT 16.260 1.460 16.630 1.600 ;
        RECT 16.490 1.460 16.860 1.600 ;
        RECT 16.720 1.460 17.090 1.600 ;
        RECT 16.950 1.460 17.320 1.600 ;
        RECT 17.180 1.460 17.550 1.600 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 4.225 1.755 4.515 1.985 ;
        RECT 5.375 1.755 5.665 1.985 ;
        RECT 9.515 1.755 9.805 1.985 ;
        RECT 12.735 1.755 13.025 1.985 ;
        RECT 13.655 1.755 13.945 1.985 ;
        RECT 16.875 1.755 17.165 1.985 ;
        RECT 17.795 1.755 18.085 1.985 ;
        RECT 2.000 1.800 2.370 1.940 ;
        RECT 2.230 1.800 2.600 1.940 ;
        RECT 2.460 1.800 2.830 1.940 ;
        RECT 2.690 1.800 3.060 1.940 ;
        RECT 2.920 1.800 3.290 1.940 ;
        RECT 3.150 1.800 3.520 1.940 ;
        RECT 3.380 1.800 3.750 1.940 ;
        RECT 3.610 1.800 3.980 1.940 ;
        RECT 3.840 1.800 4.210 1.940 ;
        RECT 4.070 1.800 4.440 1.940 ;
        RECT 4.300 1.800 4.670 1.940 ;
        RECT 4.530 1.800 4.900 1.940 ;
        RECT 4.760 1.800 5.130 1.940 ;
        RECT 4.990 1.800 5.360 1.940 ;
        RECT 5.220 1.800 5.590 1.940 ;
        RECT 6.370 1.800 6.740 1.940 ;
        RECT 6.600 1.800 6.970 1.940 ;
        RECT 6.830 1.800 7.200 1.940 ;
        RECT 7.060 1.800 7.430 1.940 ;
        RECT 7.290 1.800 7.660 1.940 ;
        RECT 7.520 1.800 7.890 1.940 ;
        RECT 7.750 1.800 8.120 1.940 ;
        RECT 7.980 1.800 8.350 1.940 ;
        RECT 8.210 1.800 8.580 1.940 ;
        RECT 8.440 1.800 8.810 1.940 ;
        RECT 8.670 1.800 9.040 1.940 ;
        RECT 8.900 1.800 9.270 1.940 ;
        RECT 9.590 1.800 9.960 1.940 ;
        RECT 9.820 1.800 10.190 1.940 ;
        RECT 10.050 1.800 10.420 1.940 ;
        RECT 12.810 1.800 13.180 1.940 ;
        RECT 13.040 1.800 13.410 1.940 ;
        RECT 13.270 1.800 13.640 1.940 ;
        RECT 13.500 1.800 13.870 1.940 ;
        RECT 16.950 1.800 17.320 1.940 ;
        RECT 17.180 1.800 17.550 1.940 ;
        RECT 17.410 1.800 17.780 1.940 ;
        RECT 17.640 1.800 18.010 1.940 ;
  END
END case_dff2_1_boxed_q0

END LIBRARY
