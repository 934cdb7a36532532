# nwell_ring written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO nwell_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 140.38 BY 143.44 ;
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.13 1.43 1.43 1.71 ; 
        END 
    END VDDA 
    OBS 
        LAYER li1 ;
            RECT 0.33 0.33 140.05 0.83 ; 
            RECT 0.33 142.61 140.05 143.11 ; 
            RECT 0.33 0.83 0.83 142.61 ; 
            RECT 139.55 0.83 140.05 142.61 ; 
        LAYER met1 ;
            RECT 0.13 0.13 140.25 1.43 ; 
            RECT 0.13 142.01 140.25 143.31 ; 
            RECT 0.13 1.43 1.43 142.01 ; 
            RECT 138.95 1.43 140.25 142.01 ; 
    END 
END nwell_ring 
END LIBRARY 

