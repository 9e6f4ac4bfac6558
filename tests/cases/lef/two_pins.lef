VERSION 5.7 ;
MACRO demo
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 1.0 0.3 1.5 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.0 0.5 1.2 1.0 ;
      LAYER Metal2 ;
        RECT 1.0 0.5 1.2 3.0 ;
    END
  END Y
  OBS
    LAYER Metal1 ;
      RECT 0.5 0.5 0.7 0.9 ;
  END
END demo
END LIBRARY
