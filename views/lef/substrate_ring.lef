# substrate_ring written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO substrate_ring
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 144.03 BY 150.06 ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.825 1.025 1.105 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.325 0.325 143.705 0.825 ; 
            RECT 0.325 149.235 143.705 149.735 ; 
            RECT 0.325 0.825 0.825 149.235 ; 
            RECT 143.205 0.825 143.705 149.235 ; 
        LAYER met1 ;
            RECT 0.125 0.125 143.905 1.025 ; 
            RECT 0.125 149.035 143.905 149.935 ; 
            RECT 0.125 1.025 1.025 149.035 ; 
            RECT 143.005 1.025 143.905 149.035 ; 
    END 
END substrate_ring 
END LIBRARY 

