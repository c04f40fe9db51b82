# edpal_npmux2_1 abstract, written by edpal.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edpal_npmux2_1
  CLASS CORE ;
  FOREIGN edpal_npmux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.380 ;
  SYMMETRY X Y ;
  SITE edpal7t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.300 0.345 0.630 ;
        RECT 0.175 0.300 0.345 0.900 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.300 1.205 0.630 ;
        RECT 1.035 0.300 1.205 0.930 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.375 0.760 1.705 0.930 ;
        RECT 1.455 0.425 1.625 0.930 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.490 1.440 3.340 1.610 ;
        RECT 2.905 0.310 3.075 0.640 ;
        RECT 3.170 1.285 3.340 2.125 ;
      LAYER met1 ;
        RECT 2.845 0.380 3.135 1.500 ;
        RECT 2.845 1.270 3.400 1.500 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 2.430 -0.085 2.600 0.545 ;
        RECT 3.335 -0.085 3.505 0.620 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 3.680 2.465 ;
        RECT 0.545 1.770 0.715 2.465 ;
        RECT 2.445 1.815 2.615 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 3.680 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.195 1.070 0.525 1.240 ;
      RECT 0.605 0.300 0.775 0.630 ;
      RECT 0.605 0.460 0.865 0.630 ;
      RECT 0.695 0.460 0.865 1.270 ;
      RECT 0.695 1.100 2.805 1.270 ;
      RECT 1.125 1.100 1.295 1.830 ;
      RECT 1.125 1.750 1.295 2.080 ;
      RECT 2.000 0.275 2.170 0.605 ;
      RECT 2.015 1.795 2.185 2.125 ;
      RECT 2.555 0.865 2.885 1.270 ;
    LAYER met1 ;
      RECT 0.215 1.040 2.245 1.270 ;
      RECT 1.940 0.380 2.245 2.000 ;
  END
END edpal_npmux2_1

END LIBRARY
