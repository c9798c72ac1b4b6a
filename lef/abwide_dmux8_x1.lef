VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO abwide_dmux8_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN abwide_dmux8_x1 0 0 ;
  SIZE 11.52 BY 5.04 ;
  SYMMETRY X Y ;
  SITE abwide_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.73 0.335 4.39 ;
        RECT 0.175 1.83 0.335 2.09 ;
        RECT 0.175 2.81 1.97 2.97 ;
        RECT 0.175 3.66 0.335 4.26 ;
    END
  END Y
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.72 2.4 10.88 2.97 ;
    END
  END CK
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 2.4 2.72 2.97 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.52 2.4 3.68 2.97 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.48 2.4 4.64 2.97 ;
    END
  END S2
  PIN S3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.44 2.4 5.6 2.97 ;
    END
  END S3
  PIN S4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.4 2.4 6.56 2.97 ;
    END
  END S4
  PIN S5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.36 2.4 7.52 2.97 ;
    END
  END S5
  PIN S6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.32 2.4 8.48 2.97 ;
    END
  END S6
  PIN S7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.28 2.4 9.44 2.97 ;
    END
  END S7
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 0.78 2.72 1.35 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.52 0.78 3.68 1.35 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.48 0.78 4.64 1.35 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.44 0.78 5.6 1.35 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.4 0.78 6.56 1.35 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.36 0.78 7.52 1.35 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.32 0.78 8.48 1.35 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.28 0.78 9.44 1.35 ;
    END
  END D7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 11.52 5.26 ;
        RECT 0.82 3.66 0.98 4.26 ;
        RECT 0.82 3.96 0.98 5.04 ;
        RECT 1.33 3.53 1.49 3.79 ;
        RECT 1.33 3.66 1.49 5.04 ;
        RECT 10.975 3.61 11.135 4.21 ;
        RECT 10.975 3.91 11.135 5.04 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
        RECT 0.82 0 0.98 1.96 ;
        RECT 0.82 1.83 0.98 2.09 ;
        RECT 10.975 0 11.135 1.61 ;
        RECT 10.975 1.14 11.135 2.08 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.515 3.15 10.43 3.31 ;
        RECT 2.08 0.44 2.24 1.875 ;
        RECT 2.08 0.44 10.43 0.6 ;
        RECT 2.08 1.745 2.24 2.005 ;
        RECT 2.19 3.15 2.35 3.66 ;
        RECT 2.19 3.53 2.35 3.79 ;
        RECT 3.04 1.745 3.2 2.005 ;
        RECT 3.04 1.875 3.2 3.15 ;
        RECT 4 0.44 4.16 1.875 ;
        RECT 4 1.745 4.16 2.005 ;
        RECT 4.96 1.745 5.12 2.005 ;
        RECT 4.96 1.875 5.12 3.15 ;
        RECT 5.92 0.44 6.08 1.875 ;
        RECT 5.92 1.745 6.08 2.005 ;
        RECT 6.88 1.745 7.04 2.005 ;
        RECT 6.88 1.875 7.04 3.15 ;
        RECT 7.84 0.44 8 1.875 ;
        RECT 7.84 1.745 8 2.005 ;
        RECT 8.8 1.745 8.96 2.005 ;
        RECT 8.8 1.875 8.96 3.15 ;
        RECT 9.76 0.44 9.92 1.875 ;
        RECT 9.76 1.745 9.92 2.005 ;
        RECT 10.27 0.44 10.43 1.61 ;
        RECT 10.27 1.14 10.43 2.08 ;
        RECT 10.27 3.15 10.43 3.91 ;
        RECT 10.27 3.61 10.43 4.21 ;
  END
END abwide_dmux8_x1

END LIBRARY
