# switch_pair_16 written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO switch_pair_16
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.13 BY 8.93 ;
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
                RECT 1.525 7.635 1.815 7.925 ; 
        END 
    END S 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.315 7.635 2.605 7.925 ; 
        END 
    END SB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 8.31 4.13 8.6 ; 
        END 
    END TAIL 
    PIN OUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.33 0.875 0.62 7.225 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.51 0.875 3.8 7.225 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.825 0.56 7.275 ; 
            RECT 1.98 0.825 2.15 7.275 ; 
            RECT 3.57 0.825 3.74 7.275 ; 
            RECT 0.785 0.145 0.955 0.495 ; 
            RECT 3.175 0.145 3.345 0.495 ; 
            RECT 1.585 7.605 1.755 7.955 ; 
            RECT 2.375 7.605 2.545 7.955 ; 
            RECT 0.37 8.37 3.76 8.54 ; 
            RECT 1.98 0.825 2.15 8.54 ; 
    END 
END switch_pair_16 
END LIBRARY 

