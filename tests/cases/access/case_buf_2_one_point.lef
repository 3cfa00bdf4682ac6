# case_buf_2_one_point: gcs_buf_2 as gcs build drew it at da1c4f7, renamed; its pin A has one OpenROAD access point
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_buf_2_one_point
  CLASS CORE ;
  FOREIGN case_buf_2_one_point ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE gcs7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.197250 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.095 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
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
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.407650 ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 1.095 ;
        RECT 1.065 0.765 1.465 1.095 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.295 0.425 1.465 1.095 ;
        RECT 1.295 0.765 1.465 1.095 ;
        RECT 1.295 0.765 1.465 1.615 ;
        RECT 1.295 1.265 1.465 1.955 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.835 0.000 1.005 0.595 ;
        RECT 1.755 0.000 1.925 0.595 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.145 0.425 0.315 0.595 ;
        RECT 0.145 0.425 0.315 1.095 ;
        RECT 0.145 0.425 0.545 0.595 ;
        RECT 0.145 0.765 0.315 1.095 ;
        RECT 0.145 0.765 0.315 1.615 ;
        RECT 1.755 0.765 1.925 1.095 ;
        RECT 0.145 1.265 0.545 1.615 ;
        RECT 0.375 1.265 0.545 1.955 ;
        RECT 0.835 1.265 1.005 2.380 ;
        RECT 1.755 1.265 1.925 2.380 ;
        RECT 0.145 1.445 0.315 1.615 ;
        RECT 0.145 1.445 0.545 1.615 ;
        RECT 0.000 2.295 2.300 2.465 ;
      LAYER met1 ;
        RECT 1.695 0.735 1.985 0.965 ;
        RECT 1.540 0.780 1.680 1.260 ;
        RECT 1.540 0.780 1.910 0.920 ;
        RECT 1.610 0.780 1.840 0.965 ;
        RECT 0.390 1.120 0.530 1.600 ;
        RECT 0.390 1.120 0.760 1.260 ;
        RECT 0.620 1.120 0.990 1.260 ;
        RECT 0.850 1.120 1.220 1.260 ;
        RECT 1.080 1.120 1.450 1.260 ;
        RECT 1.310 1.120 1.680 1.260 ;
        RECT 0.315 1.415 0.605 1.645 ;
  END
END case_buf_2_one_point

END LIBRARY
