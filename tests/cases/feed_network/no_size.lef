VERSION 5.8 ;
MACRO unit_source
    CLASS BLOCK ;
    ORIGIN 0 0 ;
    PIN VDDA
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 0.33 7.64 0.62 ;
        END
    END VDDA
END unit_source
END LIBRARY
