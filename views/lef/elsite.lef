VERSION 5.7 ;
SITE elsite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 2.38 ;
END elsite
END LIBRARY
