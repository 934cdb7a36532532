# dummy_ring written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO dummy_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 137.52 BY 143.55 ;
    PIN VWELL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.36 7.64 0.59 ; 
        END 
    END VWELL 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.39 137.13 143.405 ; 
        LAYER met1 ;
            RECT 0 0.36 137.52 143.375 ; 
    END 
END dummy_ring 
END LIBRARY 

