# stand-in abstract of keeper_probe for the characteriser's tests
MACRO keeper_probe
  SIZE 1.44 BY 5.04 ;
  PIN A
    DIRECTION INOUT ;
  END A
  PIN VDD
    DIRECTION INOUT ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
  END VSS
END keeper_probe
