VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE abwide_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END abwide_site

END LIBRARY
