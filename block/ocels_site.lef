# ------------------------------------------------------------------------------
# ocels_site.lef    the Ocels18T row site
# ------------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE Ocels18T
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END Ocels18T

END LIBRARY
