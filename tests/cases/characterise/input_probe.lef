# stand-in abstract with an input pin for the characteriser's tests
MACRO input_probe
  SIZE 1.44 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END input_probe
