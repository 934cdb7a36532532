# bias_tile written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO bias_tile
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 103.79 BY 140.205 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 135.105 2 135.505 ; 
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
                RECT 0 128.105 2 128.505 ; 
        END 
    END VBIAS 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 129.505 2 129.905 ; 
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
                RECT 0 125.805 2 127.805 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 10.95 0.36 102.68 130.81 ; 
        LAYER met1 ;
            RECT 10.62 0.3 102.94 130.765 ; 
        LAYER met2 ;
            RECT 0.5 0.285 102.835 139.09 ; 
        LAYER met3 ;
            RECT 0 13.53 103.29 139.905 ; 
    END 
END bias_tile 
END LIBRARY 

