# switch_pair_10 written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO switch_pair_10
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.13 BY 6.41 ;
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
                RECT 1.525 5.115 1.815 5.405 ; 
        END 
    END S 
    PIN SB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.315 5.115 2.605 5.405 ; 
        END 
    END SB 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0 5.79 4.13 6.08 ; 
        END 
    END TAIL 
    PIN OUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.33 0.875 0.62 4.705 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.51 0.875 3.8 4.705 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.39 0.755 0.56 4.825 ; 
            RECT 1.98 0.755 2.15 4.825 ; 
            RECT 3.57 0.755 3.74 4.825 ; 
            RECT 0.785 0.145 0.955 0.495 ; 
            RECT 3.175 0.145 3.345 0.495 ; 
            RECT 1.585 5.085 1.755 5.435 ; 
            RECT 2.375 5.085 2.545 5.435 ; 
            RECT 0.37 5.85 3.76 6.02 ; 
            RECT 1.98 0.755 2.15 6.02 ; 
    END 
END switch_pair_10 
END LIBRARY 

