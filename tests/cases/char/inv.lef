# Inverter LEF case
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
END inv

END LIBRARY
