# Cell of the Liberty merge tests
VERSION 5.8 ;

SITE dense7
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 2.940 ;
END dense7

MACRO pair
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.240 BY 2.940 ;
  SITE dense7 ;
END pair

END LIBRARY
