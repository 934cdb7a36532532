# switch_pair written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO switch_pair
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.13 BY 8.21 ;
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.725 0.175 3.405 0.465 ; 
        END 
    END VCAS 
    PIN S 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.525 6.915 1.815 7.205 ; 
        END 
    END S 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.315 6.915 2.605 7.205 ; 
        END 
    END SB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 7.59 4.13 7.88 ; 
        END 
    END TAIL 
    PIN OUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.33 0.875 0.62 6.505 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.51 0.875 3.8 6.505 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.805 0.56 6.575 ; 
            RECT 1.98 0.805 2.15 6.575 ; 
            RECT 3.57 0.805 3.74 6.575 ; 
            RECT 0.785 0.145 0.955 0.495 ; 
            RECT 3.175 0.145 3.345 0.495 ; 
            RECT 1.585 6.885 1.755 7.235 ; 
            RECT 2.375 6.885 2.545 7.235 ; 
            RECT 0.37 7.65 3.76 7.82 ; 
            RECT 1.98 0.805 2.15 7.82 ; 
    END 
END switch_pair 
END LIBRARY 

