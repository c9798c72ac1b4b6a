VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO abwide_tinv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN abwide_tinv_x2 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE abwide_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.445 1.07 2.72 4.39 ;
        RECT 2.445 1.08 2.605 2.02 ;
        RECT 2.445 3.07 2.605 4.35 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.13 0.46 2.7 0.62 ;
        RECT 2.13 0.46 2.7 0.64 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.21 2.265 2.37 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 3.84 5.26 ;
        RECT 0.895 3.085 1.055 3.685 ;
        RECT 0.895 3.385 1.055 5.04 ;
        RECT 1.405 3.07 1.565 4.35 ;
        RECT 1.405 3.71 1.565 5.04 ;
        RECT 3.265 3.07 3.425 4.35 ;
        RECT 3.265 3.71 3.425 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.895 0 1.055 1.8 ;
        RECT 0.895 1.67 1.055 1.93 ;
        RECT 1.405 0 1.565 1.55 ;
        RECT 1.405 1.08 1.565 2.02 ;
        RECT 3.265 0 3.425 1.55 ;
        RECT 3.265 1.08 3.425 2.02 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.25 1.57 0.41 3.74 ;
        RECT 0.25 1.67 0.41 1.93 ;
        RECT 0.25 2.69 2.265 2.85 ;
        RECT 0.25 3.085 0.41 3.685 ;
  END
END abwide_tinv_x2

END LIBRARY
