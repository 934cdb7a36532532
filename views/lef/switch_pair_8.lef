# switch_pair_8 written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO switch_pair_8
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.13 BY 5.57 ;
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
                RECT 1.525 4.275 1.815 4.565 ; 
        END 
    END S 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.315 4.275 2.605 4.565 ; 
        END 
    END SB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 4.95 4.13 5.24 ; 
        END 
    END TAIL 
    PIN OUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.33 0.815 0.62 3.925 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.51 0.815 3.8 3.925 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.675 0.56 4.065 ; 
            RECT 1.98 0.675 2.15 4.065 ; 
            RECT 3.57 0.675 3.74 4.065 ; 
            RECT 0.785 0.145 0.955 0.495 ; 
            RECT 3.175 0.145 3.345 0.495 ; 
            RECT 1.585 4.245 1.755 4.595 ; 
            RECT 2.375 4.245 2.545 4.595 ; 
            RECT 0.37 5.01 3.76 5.18 ; 
            RECT 1.98 0.675 2.15 5.18 ; 
    END 
END switch_pair_8 
END LIBRARY 

