# A kit cell with a word for its width
VERSION 5.7 ;

SITE  CoreSite
    CLASS       CORE ;
    SIZE        0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE wide BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN sg13g2_dlhq_1
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.26 0.26 ;
    END
  END sg13g2_dlhq_1
  OBS
    LAYER Metal1 ;
      RECT 0 1 0.26 1.26 ;
  END
END sg13g2_dlhq_1

MACRO sg13g2_mux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN sg13g2_mux4_1
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.26 0.26 ;
    END
  END sg13g2_mux4_1
  OBS
    LAYER Metal1 ;
      RECT 0 1 0.26 1.26 ;
  END
END sg13g2_mux4_1

MACRO sg13g2_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN sg13g2_tiehi
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.26 0.26 ;
    END
  END sg13g2_tiehi
  OBS
    LAYER Metal1 ;
      RECT 0 1 0.26 1.26 ;
  END
END sg13g2_tiehi

MACRO sg13g2_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN sg13g2_tielo
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 0.26 0.26 ;
    END
  END sg13g2_tielo
  OBS
    LAYER Metal1 ;
      RECT 0 1 0.26 1.26 ;
  END
END sg13g2_tielo

END LIBRARY
