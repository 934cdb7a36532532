# bias_tile written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO bias_tile
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 103.07 BY 140.205 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 135.805 2 136.205 ; 
        END 
    END IREF 
    PIN PD 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 136.505 2 136.905 ; 
        END 
    END PD 
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 129.505 2 129.905 ; 
        END 
    END VBIAS 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 130.905 2 131.305 ; 
        END 
    END VCAS 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0 137.905 2 139.905 ; 
        END 
    END VDDA 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0 127.205 2 129.205 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 9.51 0.36 101.96 130.11 ; 
        LAYER met1 ;
            RECT 9.18 0.3 102.03 130.065 ; 
        LAYER met2 ;
            RECT 0.5 0.285 101.925 139.09 ; 
        LAYER met3 ;
            RECT 0 13.53 102.57 139.905 ; 
    END 
END bias_tile 
END LIBRARY 

