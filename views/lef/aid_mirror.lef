# aid_mirror written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO aid_mirror
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 91.68 BY 13.3 ;
    PIN GA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 39.625 12.82 39.885 13.3 ; 
        END 
    END GA 
    PIN GN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 22.16 12.8 22.42 13.3 ; 
        END 
    END GN 
    PIN AID 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 33.15 12.8 33.41 13.3 ; 
        END 
    END AID 
    PIN AIDB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 47.02 12.8 47.28 13.3 ; 
        END 
    END AIDB 
    PIN AIDD 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 53.95 12.8 54.21 13.3 ; 
        END 
    END AIDD 
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 49.005 12.8 49.265 13.3 ; 
        END 
    END VBIAS 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 44.85 12.8 45.11 13.3 ; 
        END 
    END VCAS 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 51.48 12.8 51.74 13.3 ; 
        END 
    END VDDA 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 19.17 12.8 19.43 13.3 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.36 91.29 13.155 ; 
        LAYER met1 ;
            RECT 0 0.3 91.68 13.125 ; 
        LAYER met2 ;
            RECT 19.17 0.285 54.705 13.3 ; 
    END 
END aid_mirror 
END LIBRARY 

