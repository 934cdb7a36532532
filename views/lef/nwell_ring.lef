# nwell_ring written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO nwell_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 140.38 BY 146.41 ;
    PIN VWELL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.13 1.43 1.43 1.71 ; 
        END 
    END VWELL 
    OBS 
        LAYER li1 ;
            RECT 0.33 0.33 140.05 0.83 ; 
            RECT 0.33 145.58 140.05 146.08 ; 
            RECT 0.33 0.83 0.83 145.58 ; 
            RECT 139.55 0.83 140.05 145.58 ; 
        LAYER met1 ;
            RECT 0.13 0.13 140.25 1.43 ; 
            RECT 0.13 144.98 140.25 146.28 ; 
            RECT 0.13 1.43 1.43 144.98 ; 
            RECT 138.95 1.43 140.25 144.98 ; 
    END 
END nwell_ring 
END LIBRARY 

