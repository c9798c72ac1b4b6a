VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO abwide_dmux8_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN abwide_dmux8_x1 0 0 ;
  SIZE 11.04 BY 5.04 ;
  SYMMETRY X Y ;
  SITE abwide_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.73 0.335 4.39 ;
        RECT 0.175 1.83 0.335 2.09 ;
        RECT 0.175 2.81 1.795 2.97 ;
        RECT 0.175 3.66 0.335 4.26 ;
    END
  END Y
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.045 2.4 10.205 2.97 ;
    END
  END CK
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 2.4 2.24 2.97 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.04 2.4 3.2 2.97 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4 2.4 4.16 2.97 ;
    END
  END S2
  PIN S3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.96 2.4 5.12 2.97 ;
    END
  END S3
  PIN S4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.92 2.4 6.08 2.97 ;
    END
  END S4
  PIN S5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.88 2.4 7.04 2.97 ;
    END
  END S5
  PIN S6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.84 2.4 8 2.97 ;
    END
  END S6
  PIN S7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.8 2.4 8.96 2.97 ;
    END
  END S7
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 0.78 2.24 1.35 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.04 0.78 3.2 1.35 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4 0.78 4.16 1.35 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.96 0.78 5.12 1.35 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.92 0.78 6.08 1.35 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.88 0.78 7.04 1.35 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.84 0.78 8 1.35 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.8 0.78 8.96 1.35 ;
    END
  END D7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 11.04 5.26 ;
        RECT 0.82 3.66 0.98 4.26 ;
        RECT 0.82 3.96 0.98 5.04 ;
        RECT 1.33 3.53 1.49 3.79 ;
        RECT 1.33 3.66 1.49 5.04 ;
        RECT 10.3 3.61 10.46 4.21 ;
        RECT 10.3 3.91 10.46 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0.82 0 0.98 1.96 ;
        RECT 0.82 1.83 0.98 2.09 ;
        RECT 10.3 0 10.46 1.61 ;
        RECT 10.3 1.14 10.46 2.08 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.515 3.15 9.95 3.31 ;
        RECT 1.6 0.44 1.76 1.875 ;
        RECT 1.6 0.44 9.95 0.6 ;
        RECT 1.6 1.745 1.76 2.005 ;
        RECT 1.84 3.15 2 3.66 ;
        RECT 1.84 3.53 2 3.79 ;
        RECT 2.56 1.745 2.72 2.005 ;
        RECT 2.56 1.875 2.72 3.15 ;
        RECT 3.52 0.44 3.68 1.875 ;
        RECT 3.52 1.745 3.68 2.005 ;
        RECT 4.48 1.745 4.64 2.005 ;
        RECT 4.48 1.875 4.64 3.15 ;
        RECT 5.44 0.44 5.6 1.875 ;
        RECT 5.44 1.745 5.6 2.005 ;
        RECT 6.4 1.745 6.56 2.005 ;
        RECT 6.4 1.875 6.56 3.15 ;
        RECT 7.36 0.44 7.52 1.875 ;
        RECT 7.36 1.745 7.52 2.005 ;
        RECT 8.32 1.745 8.48 2.005 ;
        RECT 8.32 1.875 8.48 3.15 ;
        RECT 9.28 0.44 9.44 1.875 ;
        RECT 9.28 1.745 9.44 2.005 ;
        RECT 9.79 0.44 9.95 1.61 ;
        RECT 9.79 1.14 9.95 2.08 ;
        RECT 9.79 3.15 9.95 3.91 ;
        RECT 9.79 3.61 9.95 4.21 ;
  END
END abwide_dmux8_x1

END LIBRARY
