# bias_tile written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO bias_tile
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 102.59 BY 138.06 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 133.66 2 134.06 ; 
        END 
    END IREF 
    PIN PD 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 134.36 2 134.76 ; 
        END 
    END PD 
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 127.36 2 127.76 ; 
        END 
    END VBIAS 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 128.76 2 129.16 ; 
        END 
    END VCAS 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0 135.76 2 137.76 ; 
        END 
    END VDDA 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0 125.06 2 127.06 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 9.03 0.36 101.48 128.665 ; 
        LAYER met1 ;
            RECT 8.7 0.3 101.55 128.62 ; 
        LAYER met2 ;
            RECT 0.5 0.285 101.445 136.945 ; 
        LAYER met3 ;
            RECT 0 13.53 102.09 137.76 ; 
    END 
END bias_tile 
END LIBRARY 

