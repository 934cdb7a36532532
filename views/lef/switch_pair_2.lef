# switch_pair_2 written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO switch_pair_2
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.13 BY 3.05 ;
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
                RECT 1.525 1.755 1.815 2.045 ; 
        END 
    END S 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.315 1.755 2.605 2.045 ; 
        END 
    END SB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 2.43 4.13 2.72 ; 
        END 
    END TAIL 
    PIN OUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.33 0.965 0.62 1.255 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.51 0.965 3.8 1.255 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.775 0.56 1.445 ; 
            RECT 1.98 0.775 2.15 1.445 ; 
            RECT 3.57 0.775 3.74 1.445 ; 
            RECT 0.785 0.145 0.955 0.495 ; 
            RECT 3.175 0.145 3.345 0.495 ; 
            RECT 1.585 1.725 1.755 2.075 ; 
            RECT 2.375 1.725 2.545 2.075 ; 
            RECT 0.37 2.49 3.76 2.66 ; 
            RECT 1.98 0.775 2.15 2.66 ; 
    END 
END switch_pair_2 
END LIBRARY 

