# switch_pair_1 written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO switch_pair_1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.13 BY 2.63 ;
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 0.175 4.13 0.465 ; 
        END 
    END VCAS 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.525 1.335 1.815 1.625 ; 
        END 
    END S 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.315 1.335 2.605 1.625 ; 
        END 
    END SB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.01 4.13 2.3 ; 
        END 
    END TAIL 
    PIN OUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.33 0.755 0.62 1.045 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.51 0.755 3.8 1.045 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.735 0.56 1.065 ; 
            RECT 1.98 0.735 2.15 1.065 ; 
            RECT 3.57 0.735 3.74 1.065 ; 
            RECT 0.785 0.145 0.955 0.495 ; 
            RECT 3.175 0.145 3.345 0.495 ; 
            RECT 1.585 1.305 1.755 1.655 ; 
            RECT 2.375 1.305 2.545 1.655 ; 
            RECT 0.37 2.07 3.76 2.24 ; 
            RECT 1.98 0.735 2.15 2.24 ; 
    END 
END switch_pair_1 
END LIBRARY 

