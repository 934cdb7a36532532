# dac10_sources written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO dac10_sources
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 144.03 BY 157.59 ;
    PIN TU0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 14.42 0 14.72 0.5 ; 
        END 
    END TU0 
    PIN TU1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 78.54 0 78.84 0.5 ; 
        END 
    END TU1 
    PIN TU2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 60.26 0 60.56 0.5 ; 
        END 
    END TU2 
    PIN TU3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 123.78 0 124.08 0.5 ; 
        END 
    END TU3 
    PIN TU4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 30.3 0 30.6 0.5 ; 
        END 
    END TU4 
    PIN TU5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 74.34 0 74.64 0.5 ; 
        END 
    END TU5 
    PIN TU6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 121.98 0 122.28 0.5 ; 
        END 
    END TU6 
    PIN TU7 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 109.1 0 109.4 0.5 ; 
        END 
    END TU7 
    PIN TU8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 44.38 0 44.68 0.5 ; 
        END 
    END TU8 
    PIN TU9 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 60.86 0 61.16 0.5 ; 
        END 
    END TU9 
    PIN TU10 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 16.22 0 16.52 0.5 ; 
        END 
    END TU10 
    PIN TU11 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 105.5 0 105.8 0.5 ; 
        END 
    END TU11 
    PIN TU12 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 47.98 0 48.28 0.5 ; 
        END 
    END TU12 
    PIN TU13 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 46.78 0 47.08 0.5 ; 
        END 
    END TU13 
    PIN TU14 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 92.02 0 92.32 0.5 ; 
        END 
    END TU14 
    PIN TU15 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 29.7 0 30 0.5 ; 
        END 
    END TU15 
    PIN TU16 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 104.9 0 105.2 0.5 ; 
        END 
    END TU16 
    PIN TU17 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 107.9 0 108.2 0.5 ; 
        END 
    END TU17 
    PIN TU18 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 77.94 0 78.24 0.5 ; 
        END 
    END TU18 
    PIN TU19 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 15.62 0 15.92 0.5 ; 
        END 
    END TU19 
    PIN TU20 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 74.94 0 75.24 0.5 ; 
        END 
    END TU20 
    PIN TU21 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 120.18 0 120.48 0.5 ; 
        END 
    END TU21 
    PIN TU22 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 32.1 0 32.4 0.5 ; 
        END 
    END TU22 
    PIN TU23 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 62.66 0 62.96 0.5 ; 
        END 
    END TU23 
    PIN TU24 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 45.58 0 45.88 0.5 ; 
        END 
    END TU24 
    PIN TU25 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 123.18 0 123.48 0.5 ; 
        END 
    END TU25 
    PIN TU26 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 59.06 0 59.36 0.5 ; 
        END 
    END TU26 
    PIN TU27 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.82 0 14.12 0.5 ; 
        END 
    END TU27 
    PIN TU28 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 91.42 0 91.72 0.5 ; 
        END 
    END TU28 
    PIN TU29 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 62.06 0 62.36 0.5 ; 
        END 
    END TU29 
    PIN TU30 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 93.82 0 94.12 0.5 ; 
        END 
    END TU30 
    PIN TU31 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 122.58 0 122.88 0.5 ; 
        END 
    END TU31 
    PIN TU32 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 44.98 0 45.28 0.5 ; 
        END 
    END TU32 
    PIN TU33 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 43.78 0 44.08 0.5 ; 
        END 
    END TU33 
    PIN TU34 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 108.5 0 108.8 0.5 ; 
        END 
    END TU34 
    PIN TU35 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 16.82 0 17.12 0.5 ; 
        END 
    END TU35 
    PIN TU36 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 90.82 0 91.12 0.5 ; 
        END 
    END TU36 
    PIN TU37 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 59.66 0 59.96 0.5 ; 
        END 
    END TU37 
    PIN TU38 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 106.7 0 107 0.5 ; 
        END 
    END TU38 
    PIN TU39 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 32.7 0 33 0.5 ; 
        END 
    END TU39 
    PIN TU40 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 15.02 0 15.32 0.5 ; 
        END 
    END TU40 
    PIN TU41 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 90.22 0 90.52 0.5 ; 
        END 
    END TU41 
    PIN TU42 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 93.22 0 93.52 0.5 ; 
        END 
    END TU42 
    PIN TU43 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 107.3 0 107.6 0.5 ; 
        END 
    END TU43 
    PIN TU44 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 47.38 0 47.68 0.5 ; 
        END 
    END TU44 
    PIN TU45 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.22 0 13.52 0.5 ; 
        END 
    END TU45 
    PIN TU46 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 75.54 0 75.84 0.5 ; 
        END 
    END TU46 
    PIN TU47 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 46.18 0 46.48 0.5 ; 
        END 
    END TU47 
    PIN TU48 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 124.38 0 124.68 0.5 ; 
        END 
    END TU48 
    PIN TU49 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 106.1 0 106.4 0.5 ; 
        END 
    END TU49 
    PIN TU50 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 76.14 0 76.44 0.5 ; 
        END 
    END TU50 
    PIN TU51 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 28.5 0 28.8 0.5 ; 
        END 
    END TU51 
    PIN TU52 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 76.74 0 77.04 0.5 ; 
        END 
    END TU52 
    PIN TU53 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 17.42 0 17.72 0.5 ; 
        END 
    END TU53 
    PIN TU54 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 77.34 0 77.64 0.5 ; 
        END 
    END TU54 
    PIN TU55 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 121.38 0 121.68 0.5 ; 
        END 
    END TU55 
    PIN TU56 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 89.62 0 89.92 0.5 ; 
        END 
    END TU56 
    PIN TU57 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 30.9 0 31.2 0.5 ; 
        END 
    END TU57 
    PIN TU58 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 92.62 0 92.92 0.5 ; 
        END 
    END TU58 
    PIN TU59 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 29.1 0 29.4 0.5 ; 
        END 
    END TU59 
    PIN TU60 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 63.26 0 63.56 0.5 ; 
        END 
    END TU60 
    PIN TU61 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 120.78 0 121.08 0.5 ; 
        END 
    END TU61 
    PIN TU62 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 31.5 0 31.8 0.5 ; 
        END 
    END TU62 
    PIN TB3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 66.7 0 67 0.5 ; 
        END 
    END TB3 
    PIN TB2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 67.3 0 67.6 0.5 ; 
        END 
    END TB2 
    PIN TB1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 67.9 0 68.2 0.5 ; 
        END 
    END TB1 
    PIN TB0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 68.5 0 68.8 0.5 ; 
        END 
    END TB0 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 71.015 156.59 73.015 157.59 ; 
        END 
    END VDDA 
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 71.5 157.09 71.8 157.59 ; 
        END 
    END VBIAS 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.825 1.025 1.105 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.325 0.325 143.705 146.765 ; 
        LAYER met1 ;
            RECT 0.125 0.125 143.905 146.965 ; 
        LAYER met2 ;
            RECT 11.51 0 127.68 157.59 ; 
        LAYER met3 ;
            RECT 0 5.385 144.03 157.59 ; 
    END 
END dac10_sources 
END LIBRARY 

