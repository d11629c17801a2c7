# Tie cell LEF case
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN tiehi 0 0 ;
  SIZE 0.960 BY 5.880 ;
  SYMMETRY X Y ;
  SITE idle_hv ;
END tiehi

END LIBRARY
