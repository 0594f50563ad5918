VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE ivmon_dbl
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 5.440 ;
END ivmon_dbl
END LIBRARY
