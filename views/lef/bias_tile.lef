# bias_tile written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO bias_tile
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 103.79 BY 140.415 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 135.315 2 135.715 ; 
        END 
    END IREF 
    PIN PD 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 136.715 2 137.115 ; 
        END 
    END PD 
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 128.315 2 128.715 ; 
        END 
    END VBIAS 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 129.715 2 130.115 ; 
        END 
    END VCAS 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 0 138.115 2 140.115 ; 
        END 
    END VDDA 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0 126.015 2 128.015 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 10.95 0.36 102.68 131.02 ; 
        LAYER met1 ;
            RECT 10.62 0.3 102.94 130.975 ; 
        LAYER met2 ;
            RECT 0.5 0.285 102.835 139.3 ; 
        LAYER met3 ;
            RECT 0 13.575 103.29 140.115 ; 
    END 
END bias_tile 
END LIBRARY 

