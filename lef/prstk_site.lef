# The prstk template's site (the architecture, section 2): SITE prstk_dbl, 0.46 x 5.44 um; not generated.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE prstk_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END prstk_dbl

END LIBRARY
