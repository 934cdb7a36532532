# diode_mirror written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO diode_mirror
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 91.68 BY 13.275 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 22.16 12.775 22.42 13.275 ; 
        END 
    END IREF 
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 39.625 12.775 39.885 13.275 ; 
        END 
    END VBIAS 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 44.85 12.775 45.11 13.275 ; 
        END 
    END VCAS 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 51.48 12.775 51.74 13.275 ; 
        END 
    END VDDA 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 19.17 12.775 19.43 13.275 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.36 91.29 13.13 ; 
        LAYER met1 ;
            RECT 0 0.3 91.68 13.1 ; 
        LAYER met2 ;
            RECT 19.17 0.285 51.74 13.275 ; 
    END 
END diode_mirror 
END LIBRARY 

