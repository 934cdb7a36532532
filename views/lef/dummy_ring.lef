# dummy_ring written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO dummy_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 137.52 BY 140.58 ;
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.33 7.64 0.62 ; 
        END 
    END VDDA 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.39 137.13 140.435 ; 
        LAYER met1 ;
            RECT 0 0.33 137.52 140.405 ; 
    END 
END dummy_ring 
END LIBRARY 

