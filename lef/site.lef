VERSION 5.8 ;

SITE HardenedSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END HardenedSite

END LIBRARY