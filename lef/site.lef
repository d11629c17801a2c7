VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE idle_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.880 ;
END idle_hv

END LIBRARY
