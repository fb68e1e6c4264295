# The prstk template's site (architecture.md section 2), written by hand, not generated.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE prstk_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END prstk_dbl

END LIBRARY
