# bias_tile written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO bias_tile
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 102.59 BY 138.105 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 133.705 2 134.105 ; 
        END 
    END IREF 
    PIN PD 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 134.405 2 134.805 ; 
        END 
    END PD 
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 127.405 2 127.805 ; 
        END 
    END VBIAS 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 128.805 2 129.205 ; 
        END 
    END VCAS 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0 135.805 2 137.805 ; 
        END 
    END VDDA 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0 125.105 2 127.105 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 9.03 0.36 101.48 128.71 ; 
        LAYER met1 ;
            RECT 8.7 0.3 101.55 128.665 ; 
        LAYER met2 ;
            RECT 0.5 0.285 101.445 136.99 ; 
        LAYER met3 ;
            RECT 0 13.53 102.09 137.805 ; 
    END 
END bias_tile 
END LIBRARY 

