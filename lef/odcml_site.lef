VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE odcml_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 22.68 ;
END odcml_site

END LIBRARY
