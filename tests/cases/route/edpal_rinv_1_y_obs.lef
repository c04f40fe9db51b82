# edpal_rinv_1 abstract as edpal.views.lef wrote it at 10464a5, with Y's met1 under OBS (the case that gave DRT-0073)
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
        RECT 0.240 0.765 2.155 0.935 ;
        RECT 0.240 0.795 0.570 0.965 ;
        RECT 1.935 0.255 2.155 0.935 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.185 0.345 2.125 ;
        RECT 0.175 1.185 0.345 2.125 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.295 2.300 2.465 ;
      RECT 0.175 0.255 0.345 0.585 ;
      RECT 0.605 -0.085 0.775 0.585 ;
      RECT 0.605 1.185 0.775 2.465 ;
      RECT 1.200 1.360 1.370 1.690 ;
    LAYER met1 ;
      RECT 0.115 0.380 0.405 1.675 ;
      RECT 0.115 1.385 1.430 1.675 ;
  END
END edpal_rinv_1

END LIBRARY
