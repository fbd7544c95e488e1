# Cells of the area report tests in reverse order
MACRO tap_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 2.940 ;
  SITE dense7 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.960 0.26 ;
    END
  END VDD
END tap_1

MACRO tie_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 2.940 ;
  SITE dense7 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1.440 0.26 ;
    END
  END VDD
END tie_1

MACRO edge_under_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.715 BY 2.940 ;
  SITE dense7 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 9.715 0.26 ;
    END
  END VDD
END edge_under_1

MACRO edge_past_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.725 BY 2.940 ;
  SITE dense7 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 9.725 0.26 ;
    END
  END VDD
END edge_past_1

MACRO edge_at_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 9.720 BY 2.940 ;
  SITE dense7 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 9.720 0.26 ;
    END
  END VDD
END edge_at_1

MACRO cfglatch_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 6.240 BY 2.940 ;
  SITE dense7 ;
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 6.240 0.26 ;
    END
  END VDD
END cfglatch_1

VERSION 5.8 ;

SITE dense7
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 2.940 ;
END dense7

END LIBRARY
