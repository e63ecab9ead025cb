# Synthetic LEF view of bit180_macro for the datasheet tests
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bit180_macro
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 100.000 BY 100.000 ;
  PIN RFIN_P
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
      RECT 50.000 0.000 51.000 1.000 ;
    END
  END RFIN_P
  PIN RFIN_N
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
      RECT 99.000 49.000 100.000 50.000 ;
    END
  END RFIN_N
  PIN RFOUT_P
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
      RECT 70.000 0.000 71.000 1.000 ;
      LAYER met5 ;
      RECT 99.000 29.000 100.000 30.000 ;
    END
  END RFOUT_P
  PIN RFOUT_N
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
      RECT 69.000 99.000 70.000 100.000 ;
      LAYER met5 ;
      RECT 0.000 30.000 1.000 31.000 ;
    END
  END RFOUT_N
  PIN IND1
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
      RECT 60.000 0.000 61.000 1.000 ;
    END
  END IND1
  PIN IND2
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
      RECT 79.000 99.000 80.000 100.000 ;
    END
  END IND2
  PIN IND3
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
      RECT 0.000 20.000 1.000 21.000 ;
    END
  END IND3
  PIN IND4
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met5 ;
      RECT 99.000 39.000 100.000 40.000 ;
    END
  END IND4
  PIN STATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
      RECT 0.000 60.000 0.500 60.500 ;
    END
  END STATE
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
      RECT 0.000 62.000 0.500 62.500 ;
    END
  END EN
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
      RECT 0.000 64.000 0.500 64.500 ;
    END
  END VREF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
      RECT 0.000 66.000 0.500 66.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
      RECT 0.000 50.000 1.000 51.000 ;
    END
  END VSS
  OBS
      LAYER met4 ;
      RECT 0.500 60.000 40.000 60.500 ;
      LAYER met5 ;
      RECT 60.000 1.000 61.000 3.000 ;
      RECT 97.000 39.000 99.000 40.000 ;
      RECT 1.000 20.000 45.000 21.000 ;
      RECT 79.000 55.000 80.000 99.000 ;
      POLYGON 69.000 60.000 70.000 60.000 70.000 99.000 69.000 99.000 ;
  END
END bit180_macro

END LIBRARY
