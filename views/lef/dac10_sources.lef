# dac10_sources written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO dac10_sources
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 144.03 BY 160.56 ;
    PIN TU0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 122.38 0 122.68 0.5 ; 
        END 
    END TU0 
    PIN TU1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 73.54 0 73.84 0.5 ; 
        END 
    END TU1 
    PIN TU2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 45.38 0 45.68 0.5 ; 
        END 
    END TU2 
    PIN TU3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 30.7 0 31 0.5 ; 
        END 
    END TU3 
    PIN TU4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 31.9 0 32.2 0.5 ; 
        END 
    END TU4 
    PIN TU5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 59.46 0 59.76 0.5 ; 
        END 
    END TU5 
    PIN TU6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 120.58 0 120.88 0.5 ; 
        END 
    END TU6 
    PIN TU7 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 92.42 0 92.72 0.5 ; 
        END 
    END TU7 
    PIN TU8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 42.98 0 43.28 0.5 ; 
        END 
    END TU8 
    PIN TU9 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 105.9 0 106.2 0.5 ; 
        END 
    END TU9 
    PIN TU10 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 15.42 0 15.72 0.5 ; 
        END 
    END TU10 
    PIN TU11 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 104.1 0 104.4 0.5 ; 
        END 
    END TU11 
    PIN TU12 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 31.3 0 31.6 0.5 ; 
        END 
    END TU12 
    PIN TU13 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 105.3 0 105.6 0.5 ; 
        END 
    END TU13 
    PIN TU14 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 90.62 0 90.92 0.5 ; 
        END 
    END TU14 
    PIN TU15 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 62.46 0 62.76 0.5 ; 
        END 
    END TU15 
    PIN TU16 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 30.1 0 30.4 0.5 ; 
        END 
    END TU16 
    PIN TU17 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 119.38 0 119.68 0.5 ; 
        END 
    END TU17 
    PIN TU18 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 61.86 0 62.16 0.5 ; 
        END 
    END TU18 
    PIN TU19 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 29.5 0 29.8 0.5 ; 
        END 
    END TU19 
    PIN TU20 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 43.58 0 43.88 0.5 ; 
        END 
    END TU20 
    PIN TU21 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 75.94 0 76.24 0.5 ; 
        END 
    END TU21 
    PIN TU22 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 16.62 0 16.92 0.5 ; 
        END 
    END TU22 
    PIN TU23 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 107.1 0 107.4 0.5 ; 
        END 
    END TU23 
    PIN TU24 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 74.74 0 75.04 0.5 ; 
        END 
    END TU24 
    PIN TU25 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 88.82 0 89.12 0.5 ; 
        END 
    END TU25 
    PIN TU26 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 16.02 0 16.32 0.5 ; 
        END 
    END TU26 
    PIN TU27 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 76.54 0 76.84 0.5 ; 
        END 
    END TU27 
    PIN TU28 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 121.78 0 122.08 0.5 ; 
        END 
    END TU28 
    PIN TU29 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 89.42 0 89.72 0.5 ; 
        END 
    END TU29 
    PIN TU30 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 61.26 0 61.56 0.5 ; 
        END 
    END TU30 
    PIN TU31 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 12.42 0 12.72 0.5 ; 
        END 
    END TU31 
    PIN TU32 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 91.82 0 92.12 0.5 ; 
        END 
    END TU32 
    PIN TU33 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 119.98 0 120.28 0.5 ; 
        END 
    END TU33 
    PIN TU34 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 47.18 0 47.48 0.5 ; 
        END 
    END TU34 
    PIN TU35 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 75.34 0 75.64 0.5 ; 
        END 
    END TU35 
    PIN TU36 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 28.9 0 29.2 0.5 ; 
        END 
    END TU36 
    PIN TU37 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.02 0 13.32 0.5 ; 
        END 
    END TU37 
    PIN TU38 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 108.3 0 108.6 0.5 ; 
        END 
    END TU38 
    PIN TU39 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 60.06 0 60.36 0.5 ; 
        END 
    END TU39 
    PIN TU40 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 74.14 0 74.44 0.5 ; 
        END 
    END TU40 
    PIN TU41 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 121.18 0 121.48 0.5 ; 
        END 
    END TU41 
    PIN TU42 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 77.74 0 78.04 0.5 ; 
        END 
    END TU42 
    PIN TU43 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 14.82 0 15.12 0.5 ; 
        END 
    END TU43 
    PIN TU44 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 107.7 0 108 0.5 ; 
        END 
    END TU44 
    PIN TU45 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 90.02 0 90.32 0.5 ; 
        END 
    END TU45 
    PIN TU46 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 58.26 0 58.56 0.5 ; 
        END 
    END TU46 
    PIN TU47 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 14.22 0 14.52 0.5 ; 
        END 
    END TU47 
    PIN TU48 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 44.78 0 45.08 0.5 ; 
        END 
    END TU48 
    PIN TU49 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 93.02 0 93.32 0.5 ; 
        END 
    END TU49 
    PIN TU50 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 77.14 0 77.44 0.5 ; 
        END 
    END TU50 
    PIN TU51 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.62 0 13.92 0.5 ; 
        END 
    END TU51 
    PIN TU52 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 104.7 0 105 0.5 ; 
        END 
    END TU52 
    PIN TU53 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 44.18 0 44.48 0.5 ; 
        END 
    END TU53 
    PIN TU54 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 123.58 0 123.88 0.5 ; 
        END 
    END TU54 
    PIN TU55 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 45.98 0 46.28 0.5 ; 
        END 
    END TU55 
    PIN TU56 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 106.5 0 106.8 0.5 ; 
        END 
    END TU56 
    PIN TU57 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 27.7 0 28 0.5 ; 
        END 
    END TU57 
    PIN TU58 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 58.86 0 59.16 0.5 ; 
        END 
    END TU58 
    PIN TU59 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 91.22 0 91.52 0.5 ; 
        END 
    END TU59 
    PIN TU60 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 46.58 0 46.88 0.5 ; 
        END 
    END TU60 
    PIN TU61 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 28.3 0 28.6 0.5 ; 
        END 
    END TU61 
    PIN TU62 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 122.98 0 123.28 0.5 ; 
        END 
    END TU62 
    PIN TB3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 65.9 0 66.2 0.5 ; 
        END 
    END TB3 
    PIN TB2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 66.5 0 66.8 0.5 ; 
        END 
    END TB2 
    PIN TB1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 67.1 0 67.4 0.5 ; 
        END 
    END TB1 
    PIN TB0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 67.7 0 68 0.5 ; 
        END 
    END TB0 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 71.015 159.56 73.015 160.56 ; 
        END 
    END VDDA 
    PIN VBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 70.7 160.06 71 160.56 ; 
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
            RECT 0.325 0.325 143.705 149.735 ; 
        LAYER met1 ;
            RECT 0.125 0.125 143.905 149.935 ; 
        LAYER met2 ;
            RECT 11.91 0 126.88 160.56 ; 
        LAYER met3 ;
            RECT 0 5.43 144.03 160.56 ; 
    END 
END dac10_sources 
END LIBRARY 

