# unit_source written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO unit_source
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.64 BY 2.13 ;
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 1.665 7.64 1.955 ; 
        END 
    END VBIAS 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.33 7.64 0.62 ; 
        END 
    END VDDA 
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 7.02 1.085 7.31 1.375 ; 
        END 
    END D 
    OBS 
        LAYER li1 ;
            RECT 0.39 1.065 0.56 1.395 ; 
            RECT 7.08 1.065 7.25 1.395 ; 
            RECT 2.06 1.635 2.23 1.985 ; 
            RECT 5.41 1.635 5.58 1.985 ; 
            RECT 2.06 1.635 5.58 1.985 ; 
            RECT 0.425 0.39 7.215 0.56 ; 
            RECT 0.39 0.39 0.56 1.395 ; 
    END 
END unit_source 
END LIBRARY 

