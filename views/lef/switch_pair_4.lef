# switch_pair_4 written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO switch_pair_4
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.13 BY 3.89 ;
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
                RECT 1.525 2.595 1.815 2.885 ; 
        END 
    END S 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.315 2.595 2.605 2.885 ; 
        END 
    END SB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 3.27 4.13 3.56 ; 
        END 
    END TAIL 
    PIN OUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.33 0.875 0.62 2.185 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.51 0.875 3.8 2.185 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.685 0.56 2.375 ; 
            RECT 1.98 0.685 2.15 2.375 ; 
            RECT 3.57 0.685 3.74 2.375 ; 
            RECT 0.785 0.145 0.955 0.495 ; 
            RECT 3.175 0.145 3.345 0.495 ; 
            RECT 1.585 2.565 1.755 2.915 ; 
            RECT 2.375 2.565 2.545 2.915 ; 
            RECT 0.37 3.33 3.76 3.5 ; 
            RECT 1.98 0.685 2.15 3.5 ; 
    END 
END switch_pair_4 
END LIBRARY 

