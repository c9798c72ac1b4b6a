VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO abwide_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN abwide_inv_x1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE abwide_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.98 1.39 1.28 3.89 ;
        RECT 0.98 1.43 1.14 2.03 ;
        RECT 0.98 2.9 1.14 3.84 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 2.025 0.8 2.595 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
        RECT 0.25 2.9 0.41 3.84 ;
        RECT 0.25 3.37 0.41 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.25 0 0.41 1.73 ;
        RECT 0.25 1.43 0.41 2.03 ;
    END
  END VSS
END abwide_inv_x1

END LIBRARY
