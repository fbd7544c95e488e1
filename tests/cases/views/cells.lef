VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_10
  CLASS CORE SPACER ;
  FOREIGN fill_10 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 2.940 ;
  SITE dense7 ;
END fill_10

MACRO fill_1
  CLASS CORE SPACER ;
  FOREIGN fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 2.940 ;
  SYMMETRY X Y ;
  SITE dense7 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.810 0.480 3.070 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.130 0.480 0.130 ;
    END
  END VSS
END fill_1

END LIBRARY
