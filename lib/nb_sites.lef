VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nb_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 6.12 ;
END nb_core

SITE nb_dbl
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 12.24 ;
END nb_dbl

END LIBRARY
