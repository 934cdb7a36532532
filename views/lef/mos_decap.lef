# mos_decap written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO mos_decap
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 37.98 BY 6.62 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.205 6.155 35.115 6.445 ; 
        END 
    END TOP 
    PIN BOTTOM 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.515 0.33 37.465 0.62 ; 
        END 
    END BOTTOM 
    OBS 
        LAYER li1 ;
            RECT 0.39 1.055 0.56 5.805 ; 
            RECT 5.68 1.055 5.85 5.805 ; 
            RECT 10.97 1.055 11.14 5.805 ; 
            RECT 16.26 1.055 16.43 5.805 ; 
            RECT 21.55 1.055 21.72 5.805 ; 
            RECT 26.84 1.055 27.01 5.805 ; 
            RECT 32.13 1.055 32.3 5.805 ; 
            RECT 37.42 1.055 37.59 5.805 ; 
            RECT 3.205 6.125 3.375 6.475 ; 
            RECT 8.495 6.125 8.665 6.475 ; 
            RECT 13.785 6.125 13.955 6.475 ; 
            RECT 19.075 6.125 19.245 6.475 ; 
            RECT 24.365 6.125 24.535 6.475 ; 
            RECT 29.655 6.125 29.825 6.475 ; 
            RECT 34.945 6.125 35.115 6.475 ; 
            RECT 3.205 6.125 35.115 6.475 ; 
            RECT 0.33 0.53 37.65 0.7 ; 
            RECT 0.39 0.53 0.56 5.805 ; 
            RECT 5.68 0.53 5.85 5.805 ; 
            RECT 10.97 0.53 11.14 5.805 ; 
            RECT 16.26 0.53 16.43 5.805 ; 
            RECT 21.55 0.53 21.72 5.805 ; 
            RECT 26.84 0.53 27.01 5.805 ; 
            RECT 32.13 0.53 32.3 5.805 ; 
            RECT 37.42 0.53 37.59 5.805 ; 
            RECT 0.465 0.39 37.515 0.56 ; 
            RECT 0.465 0.39 37.515 0.7 ; 
    END 
END mos_decap 
END LIBRARY 

