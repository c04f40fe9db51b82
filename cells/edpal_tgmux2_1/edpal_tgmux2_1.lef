# edpal_tgmux2_1 abstract, written by edpal.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edpal_tgmux2_1
  CLASS CORE ;
  FOREIGN edpal_tgmux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE edpal7t ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.275 2.155 1.605 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.275 3.565 1.605 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.325 1.275 ;
        RECT 0.155 0.715 0.325 1.045 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.415 0.275 2.615 1.605 ;
        RECT 2.415 0.765 3.135 0.935 ;
        RECT 2.965 0.275 3.135 1.605 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.605 -0.085 0.775 0.585 ;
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
        RECT 0.605 1.275 0.775 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 4.140 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.035 0.275 1.205 0.605 ;
      RECT 1.035 0.275 1.235 2.080 ;
      RECT 1.035 0.715 1.410 1.045 ;
      RECT 1.035 1.275 1.205 1.605 ;
      RECT 1.035 1.910 3.430 2.080 ;
      RECT 3.100 1.910 3.430 2.080 ;
  END
END edpal_tgmux2_1

END LIBRARY
