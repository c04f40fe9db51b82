# edpal_npmux2_1 abstract, written by edpal.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edpal_npmux2_1
  CLASS CORE ;
  FOREIGN edpal_npmux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE edpal7t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.310 2.155 0.640 ;
        RECT 1.985 0.310 2.155 0.935 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.845 0.310 3.015 0.640 ;
        RECT 2.845 0.310 3.075 0.935 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.735 0.765 3.995 1.275 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.310 0.345 2.080 ;
        RECT 0.175 0.310 0.345 0.640 ;
        RECT 0.175 1.750 0.345 2.080 ;
        RECT 1.035 0.310 1.205 0.640 ;
        RECT 1.035 0.310 1.205 0.960 ;
        RECT 1.035 0.790 1.380 0.960 ;
        RECT 1.210 0.790 1.380 1.570 ;
      LAYER met1 ;
        RECT 0.115 0.380 1.265 0.610 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.605 -0.085 0.775 0.620 ;
        RECT 1.465 -0.085 1.635 0.620 ;
        RECT 3.795 -0.085 3.965 0.545 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 4.140 2.465 ;
        RECT 0.765 1.430 0.935 2.465 ;
        RECT 2.845 1.770 3.015 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 4.140 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.535 0.870 0.865 1.040 ;
      RECT 1.405 1.750 1.575 2.080 ;
      RECT 2.130 1.105 2.460 1.275 ;
      RECT 2.415 0.310 2.585 0.640 ;
      RECT 2.415 1.105 2.585 2.080 ;
      RECT 2.415 1.105 3.535 1.275 ;
      RECT 2.415 1.750 2.585 2.080 ;
      RECT 3.365 0.275 3.535 0.605 ;
      RECT 3.365 0.275 3.535 1.275 ;
    LAYER met1 ;
      RECT 0.555 0.840 0.845 1.360 ;
      RECT 0.555 1.130 2.615 1.360 ;
      RECT 1.345 1.770 1.635 2.000 ;
      RECT 1.375 1.130 1.605 2.000 ;
      RECT 2.355 0.380 2.645 0.610 ;
      RECT 2.385 0.380 2.615 1.360 ;
  END
END edpal_npmux2_1

END LIBRARY
