# clock_buffer written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO clock_buffer
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 8.48 BY 13.235 ;
    PIN A 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.71 4.94 2.03 5.2 ; 
        END 
    END A 
    PIN Z 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.91 5.2 6.36 5.46 ; 
        END 
    END Z 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 0 8.48 0.67 ; 
        END 
    END VSS 
    PIN VDDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0 11.615 8.48 13.235 ; 
        END 
    END VDDD 
    OBS 
        LAYER li1 ;
            RECT 1.39 1.255 1.56 4.645 ; 
            RECT 2.18 1.255 2.35 4.645 ; 
            RECT 2.97 1.255 3.14 4.645 ; 
            RECT 3.76 1.255 3.93 4.645 ; 
            RECT 4.55 1.255 4.72 4.645 ; 
            RECT 5.34 1.255 5.51 4.645 ; 
            RECT 6.13 1.255 6.3 4.645 ; 
            RECT 6.92 1.255 7.09 4.645 ; 
            RECT 1.39 6.035 1.56 10.785 ; 
            RECT 2.18 6.035 2.35 10.785 ; 
            RECT 2.97 6.035 3.14 10.785 ; 
            RECT 3.76 6.035 3.93 10.785 ; 
            RECT 4.55 6.035 4.72 10.785 ; 
            RECT 5.34 6.035 5.51 10.785 ; 
            RECT 6.13 6.035 6.3 10.785 ; 
            RECT 6.92 6.035 7.09 10.785 ; 
            RECT 1.785 4.895 1.955 5.245 ; 
            RECT 1.39 4.645 1.56 6.035 ; 
            RECT 2.575 5.415 2.745 5.765 ; 
            RECT 3.365 5.415 3.535 5.765 ; 
            RECT 4.155 5.415 4.325 5.765 ; 
            RECT 4.945 5.415 5.115 5.765 ; 
            RECT 5.735 5.415 5.905 5.765 ; 
            RECT 6.525 5.415 6.695 5.765 ; 
            RECT 1.39 5.505 6.695 5.675 ; 
            RECT 1.525 11.675 6.955 11.845 ; 
            RECT 1.525 0.44 6.955 0.61 ; 
        LAYER met1 ;
            RECT 2.12 1.395 2.41 4.505 ; 
            RECT 2.12 6.135 2.41 10.685 ; 
            RECT 2.12 0 2.41 4.505 ; 
            RECT 2.12 6.135 2.41 13.235 ; 
            RECT 2.91 1.395 3.2 4.505 ; 
            RECT 2.91 6.135 3.2 10.685 ; 
            RECT 2.91 1.395 3.2 10.685 ; 
            RECT 3.7 1.395 3.99 4.505 ; 
            RECT 3.7 6.135 3.99 10.685 ; 
            RECT 3.7 0 3.99 4.505 ; 
            RECT 3.7 6.135 3.99 13.235 ; 
            RECT 4.49 1.395 4.78 4.505 ; 
            RECT 4.49 6.135 4.78 10.685 ; 
            RECT 4.49 1.395 4.78 10.685 ; 
            RECT 5.28 1.395 5.57 4.505 ; 
            RECT 5.28 6.135 5.57 10.685 ; 
            RECT 5.28 0 5.57 4.505 ; 
            RECT 5.28 6.135 5.57 13.235 ; 
            RECT 6.07 1.395 6.36 4.505 ; 
            RECT 6.07 6.135 6.36 10.685 ; 
            RECT 6.07 1.395 6.36 10.685 ; 
            RECT 6.86 1.395 7.15 4.505 ; 
            RECT 6.86 6.135 7.15 10.685 ; 
            RECT 6.86 0 7.15 4.505 ; 
            RECT 6.86 6.135 7.15 13.235 ; 
    END 
END clock_buffer 
END LIBRARY 

