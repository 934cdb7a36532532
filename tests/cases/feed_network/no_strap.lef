VERSION 5.8 ;
MACRO unit_source
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.64 BY 2.175 ;
    PIN VBIAS
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER met1 ;
                RECT 0 1.71 7.64 2 ;
        END
    END VBIAS
    PIN VWELL
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER met1 ;
                RECT 0 0.36 7.64 0.59 ;
        END
    END VWELL
    PIN VDDA
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 0.73 7.64 0.99 ;
        END
    END VDDA
    PIN D
        DIRECTION INOUT ;
        USE ANALOG ;
        PORT
            LAYER met1 ;
                RECT 7.02 1.13 7.31 1.42 ;
        END
    END D
    OBS
        LAYER li1 ;
            RECT 0.39 1.11 0.56 1.44 ;
            RECT 7.08 1.11 7.25 1.44 ;
            RECT 2.06 1.68 2.23 2.03 ;
            RECT 5.41 1.68 5.58 2.03 ;
            RECT 2.06 1.68 5.58 2.03 ;
            RECT 0.425 0.39 7.215 0.56 ;
    END
END unit_source
END LIBRARY

