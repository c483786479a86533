VERSION 5.7 ;
MACRO th_tswitch
  CLASS BLOCK ;
  ORIGIN 1 2 ;
  SIZE 40 BY 30 ;
  PIN in
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT -1 8 0 9 ;
    END
  END in
  PIN out
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 38 12 39 13 ;
    END
  END out
  PIN vdd
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 4 27.5 8 28 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    PORT
      LAYER met2 ;
        RECT 4 -2 8 -1.5 ;
    END
  END vss
  PIN clk
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 9 8 10 9 ;
    END
  END clk
END th_tswitch
END LIBRARY
