# edpal_rinv_1 abstract, written by edpal.views.lef from the generated layout
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO edpal_rinv_1
  CLASS CORE ;
  FOREIGN edpal_rinv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE edpal7t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.765 2.175 0.935 ;
        RECT 0.240 0.795 0.570 0.965 ;
        RECT 1.955 0.255 2.175 0.935 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.185 0.345 2.125 ;
        RECT 0.175 0.255 0.345 0.585 ;
        RECT 0.175 1.185 0.345 2.125 ;
        RECT 1.200 1.360 1.370 1.690 ;
      LAYER met1 ;
        RECT 0.115 0.380 0.405 1.675 ;
        RECT 0.115 1.385 1.430 1.675 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.615 -0.085 0.785 0.585 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 2.295 2.300 2.465 ;
        RECT 0.605 1.185 0.775 2.465 ;
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
END edpal_rinv_1

END LIBRARY
