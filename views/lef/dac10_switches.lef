# dac10_switches written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO dac10_switches
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 144.03 BY 300.855 ;
    PIN T31 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 12.38 0 12.78 0.5 ; 
        END 
    END T31 
    PIN T37 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 13.08 0 13.48 0.5 ; 
        END 
    END T37 
    PIN T51 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 13.78 0 14.18 0.5 ; 
        END 
    END T51 
    PIN T47 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 14.48 0 14.88 0.5 ; 
        END 
    END T47 
    PIN T43 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 15.18 0 15.58 0.5 ; 
        END 
    END T43 
    PIN T10 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 15.88 0 16.28 0.5 ; 
        END 
    END T10 
    PIN T26 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 16.58 0 16.98 0.5 ; 
        END 
    END T26 
    PIN T22 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 17.28 0 17.68 0.5 ; 
        END 
    END T22 
    PIN T57 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 28.79 0 29.19 0.5 ; 
        END 
    END T57 
    PIN T61 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 29.49 0 29.89 0.5 ; 
        END 
    END T61 
    PIN T36 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 30.19 0 30.59 0.5 ; 
        END 
    END T36 
    PIN T19 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 30.89 0 31.29 0.5 ; 
        END 
    END T19 
    PIN T16 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 31.59 0 31.99 0.5 ; 
        END 
    END T16 
    PIN T3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 32.29 0 32.69 0.5 ; 
        END 
    END T3 
    PIN T12 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 32.99 0 33.39 0.5 ; 
        END 
    END T12 
    PIN T4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 33.69 0 34.09 0.5 ; 
        END 
    END T4 
    PIN T8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 44.5 0 44.9 0.5 ; 
        END 
    END T8 
    PIN T20 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 45.2 0 45.6 0.5 ; 
        END 
    END T20 
    PIN T53 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 45.9 0 46.3 0.5 ; 
        END 
    END T53 
    PIN T48 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 46.6 0 47 0.5 ; 
        END 
    END T48 
    PIN T2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 47.3 0 47.7 0.5 ; 
        END 
    END T2 
    PIN T55 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 48 0 48.4 0.5 ; 
        END 
    END T55 
    PIN T60 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 48.7 0 49.1 0.5 ; 
        END 
    END T60 
    PIN T34 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 49.4 0 49.8 0.5 ; 
        END 
    END T34 
    PIN B1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 50.1 0 50.5 0.5 ; 
        END 
    END B1 
    PIN T46 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 61.61 0 62.01 0.5 ; 
        END 
    END T46 
    PIN T58 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 62.31 0 62.71 0.5 ; 
        END 
    END T58 
    PIN T5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 63.01 0 63.41 0.5 ; 
        END 
    END T5 
    PIN T39 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 63.71 0 64.11 0.5 ; 
        END 
    END T39 
    PIN T30 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 64.41 0 64.81 0.5 ; 
        END 
    END T30 
    PIN T18 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 65.11 0 65.51 0.5 ; 
        END 
    END T18 
    PIN T15 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 65.81 0 66.21 0.5 ; 
        END 
    END T15 
    PIN B3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 66.51 0 66.91 0.5 ; 
        END 
    END B3 
    PIN T1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 77.32 0 77.72 0.5 ; 
        END 
    END T1 
    PIN T40 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 78.02 0 78.42 0.5 ; 
        END 
    END T40 
    PIN T24 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 78.72 0 79.12 0.5 ; 
        END 
    END T24 
    PIN T35 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 79.42 0 79.82 0.5 ; 
        END 
    END T35 
    PIN T21 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 80.12 0 80.52 0.5 ; 
        END 
    END T21 
    PIN T27 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 80.82 0 81.22 0.5 ; 
        END 
    END T27 
    PIN T50 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 81.52 0 81.92 0.5 ; 
        END 
    END T50 
    PIN T42 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 82.22 0 82.62 0.5 ; 
        END 
    END T42 
    PIN B2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 82.92 0 83.32 0.5 ; 
        END 
    END B2 
    PIN T25 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 93.73 0 94.13 0.5 ; 
        END 
    END T25 
    PIN T29 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 94.43 0 94.83 0.5 ; 
        END 
    END T29 
    PIN T45 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 95.13 0 95.53 0.5 ; 
        END 
    END T45 
    PIN T14 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 95.83 0 96.23 0.5 ; 
        END 
    END T14 
    PIN T59 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 96.53 0 96.93 0.5 ; 
        END 
    END T59 
    PIN T32 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 97.23 0 97.63 0.5 ; 
        END 
    END T32 
    PIN T7 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 97.93 0 98.33 0.5 ; 
        END 
    END T7 
    PIN T49 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 98.63 0 99.03 0.5 ; 
        END 
    END T49 
    PIN B0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 99.33 0 99.73 0.5 ; 
        END 
    END B0 
    PIN T11 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 110.84 0 111.24 0.5 ; 
        END 
    END T11 
    PIN T52 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 111.54 0 111.94 0.5 ; 
        END 
    END T52 
    PIN T13 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 112.24 0 112.64 0.5 ; 
        END 
    END T13 
    PIN T9 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 112.94 0 113.34 0.5 ; 
        END 
    END T9 
    PIN T56 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 113.64 0 114.04 0.5 ; 
        END 
    END T56 
    PIN T23 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 114.34 0 114.74 0.5 ; 
        END 
    END T23 
    PIN T44 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 115.04 0 115.44 0.5 ; 
        END 
    END T44 
    PIN T38 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 115.74 0 116.14 0.5 ; 
        END 
    END T38 
    PIN T17 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 127.25 0 127.65 0.5 ; 
        END 
    END T17 
    PIN T33 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 127.95 0 128.35 0.5 ; 
        END 
    END T33 
    PIN T6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 128.65 0 129.05 0.5 ; 
        END 
    END T6 
    PIN T41 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 129.35 0 129.75 0.5 ; 
        END 
    END T41 
    PIN T28 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 130.05 0 130.45 0.5 ; 
        END 
    END T28 
    PIN T0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 130.75 0 131.15 0.5 ; 
        END 
    END T0 
    PIN T62 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 131.45 0 131.85 0.5 ; 
        END 
    END T62 
    PIN T54 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 132.15 0 132.55 0.5 ; 
        END 
    END T54 
    PIN TU31 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 12.42 300.355 12.72 300.855 ; 
        END 
    END TU31 
    PIN TU37 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.02 300.355 13.32 300.855 ; 
        END 
    END TU37 
    PIN TU51 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.62 300.355 13.92 300.855 ; 
        END 
    END TU51 
    PIN TU47 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 14.22 300.355 14.52 300.855 ; 
        END 
    END TU47 
    PIN TU43 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 14.82 300.355 15.12 300.855 ; 
        END 
    END TU43 
    PIN TU10 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 15.42 300.355 15.72 300.855 ; 
        END 
    END TU10 
    PIN TU26 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 16.02 300.355 16.32 300.855 ; 
        END 
    END TU26 
    PIN TU22 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 16.62 300.355 16.92 300.855 ; 
        END 
    END TU22 
    PIN TU57 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 27.7 300.355 28 300.855 ; 
        END 
    END TU57 
    PIN TU61 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 28.3 300.355 28.6 300.855 ; 
        END 
    END TU61 
    PIN TU36 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 28.9 300.355 29.2 300.855 ; 
        END 
    END TU36 
    PIN TU19 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 29.5 300.355 29.8 300.855 ; 
        END 
    END TU19 
    PIN TU16 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 30.1 300.355 30.4 300.855 ; 
        END 
    END TU16 
    PIN TU3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 30.7 300.355 31 300.855 ; 
        END 
    END TU3 
    PIN TU12 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 31.3 300.355 31.6 300.855 ; 
        END 
    END TU12 
    PIN TU4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 31.9 300.355 32.2 300.855 ; 
        END 
    END TU4 
    PIN TU8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 42.98 300.355 43.28 300.855 ; 
        END 
    END TU8 
    PIN TU20 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 43.58 300.355 43.88 300.855 ; 
        END 
    END TU20 
    PIN TU53 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 44.18 300.355 44.48 300.855 ; 
        END 
    END TU53 
    PIN TU48 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 44.78 300.355 45.08 300.855 ; 
        END 
    END TU48 
    PIN TU2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 45.38 300.355 45.68 300.855 ; 
        END 
    END TU2 
    PIN TU55 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 45.98 300.355 46.28 300.855 ; 
        END 
    END TU55 
    PIN TU60 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 46.58 300.355 46.88 300.855 ; 
        END 
    END TU60 
    PIN TU34 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 47.18 300.355 47.48 300.855 ; 
        END 
    END TU34 
    PIN TB1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 67.1 300.355 67.4 300.855 ; 
        END 
    END TB1 
    PIN TU46 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 58.26 300.355 58.56 300.855 ; 
        END 
    END TU46 
    PIN TU58 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 58.86 300.355 59.16 300.855 ; 
        END 
    END TU58 
    PIN TU5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 59.46 300.355 59.76 300.855 ; 
        END 
    END TU5 
    PIN TU39 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 60.06 300.355 60.36 300.855 ; 
        END 
    END TU39 
    PIN TU30 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 61.26 300.355 61.56 300.855 ; 
        END 
    END TU30 
    PIN TU18 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 61.86 300.355 62.16 300.855 ; 
        END 
    END TU18 
    PIN TU15 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 62.46 300.355 62.76 300.855 ; 
        END 
    END TU15 
    PIN TB3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 65.9 300.355 66.2 300.855 ; 
        END 
    END TB3 
    PIN TU1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 73.54 300.355 73.84 300.855 ; 
        END 
    END TU1 
    PIN TU40 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 74.14 300.355 74.44 300.855 ; 
        END 
    END TU40 
    PIN TU24 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 74.74 300.355 75.04 300.855 ; 
        END 
    END TU24 
    PIN TU35 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 75.34 300.355 75.64 300.855 ; 
        END 
    END TU35 
    PIN TU21 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 75.94 300.355 76.24 300.855 ; 
        END 
    END TU21 
    PIN TU27 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 76.54 300.355 76.84 300.855 ; 
        END 
    END TU27 
    PIN TU50 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 77.14 300.355 77.44 300.855 ; 
        END 
    END TU50 
    PIN TU42 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 77.74 300.355 78.04 300.855 ; 
        END 
    END TU42 
    PIN TB2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 66.5 300.355 66.8 300.855 ; 
        END 
    END TB2 
    PIN TU25 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 88.82 300.355 89.12 300.855 ; 
        END 
    END TU25 
    PIN TU29 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 89.42 300.355 89.72 300.855 ; 
        END 
    END TU29 
    PIN TU45 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 90.02 300.355 90.32 300.855 ; 
        END 
    END TU45 
    PIN TU14 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 90.62 300.355 90.92 300.855 ; 
        END 
    END TU14 
    PIN TU59 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 91.22 300.355 91.52 300.855 ; 
        END 
    END TU59 
    PIN TU32 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 91.82 300.355 92.12 300.855 ; 
        END 
    END TU32 
    PIN TU7 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 92.42 300.355 92.72 300.855 ; 
        END 
    END TU7 
    PIN TU49 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 93.02 300.355 93.32 300.855 ; 
        END 
    END TU49 
    PIN TB0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 67.7 300.355 68 300.855 ; 
        END 
    END TB0 
    PIN TU11 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 104.1 300.355 104.4 300.855 ; 
        END 
    END TU11 
    PIN TU52 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 104.7 300.355 105 300.855 ; 
        END 
    END TU52 
    PIN TU13 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 105.3 300.355 105.6 300.855 ; 
        END 
    END TU13 
    PIN TU9 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 105.9 300.355 106.2 300.855 ; 
        END 
    END TU9 
    PIN TU56 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 106.5 300.355 106.8 300.855 ; 
        END 
    END TU56 
    PIN TU23 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 107.1 300.355 107.4 300.855 ; 
        END 
    END TU23 
    PIN TU44 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 107.7 300.355 108 300.855 ; 
        END 
    END TU44 
    PIN TU38 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 108.3 300.355 108.6 300.855 ; 
        END 
    END TU38 
    PIN TU17 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 119.38 300.355 119.68 300.855 ; 
        END 
    END TU17 
    PIN TU33 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 119.98 300.355 120.28 300.855 ; 
        END 
    END TU33 
    PIN TU6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 120.58 300.355 120.88 300.855 ; 
        END 
    END TU6 
    PIN TU41 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 121.18 300.355 121.48 300.855 ; 
        END 
    END TU41 
    PIN TU28 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 121.78 300.355 122.08 300.855 ; 
        END 
    END TU28 
    PIN TU0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 122.38 300.355 122.68 300.855 ; 
        END 
    END TU0 
    PIN TU62 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 122.98 300.355 123.28 300.855 ; 
        END 
    END TU62 
    PIN TU54 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 123.58 300.355 123.88 300.855 ; 
        END 
    END TU54 
    PIN CLK 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.585 0 4.955 0.5 ; 
        END 
    END CLK 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met5 ;
                RECT 0 0 4.5 1.6 ; 
        END 
    END VSS 
    PIN VDDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met5 ;
                RECT 6.1 0 11.22 1.6 ; 
        END 
    END VDDD 
    PIN IOUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 139.95 0 140.95 0.5 ; 
        END 
    END IOUTP 
    PIN IOUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 141.35 0 142.35 0.5 ; 
        END 
    END IOUTN 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 142.75 299.855 144.03 300.855 ; 
        END 
    END VCAS 
    OBS 
        LAYER li1 ;
            RECT 4.29 0.39 137.105 290.62 ; 
        LAYER met1 ;
            RECT 0 0 142.66 291.06 ; 
        LAYER met2 ;
            RECT 0.2 0 140.13 300.855 ; 
        LAYER met3 ;
            RECT 0.2 0 143.35 299.555 ; 
        LAYER met4 ;
            RECT 0.12 0 144.03 300.855 ; 
        LAYER met5 ;
            RECT 0 0 11.22 291.06 ; 
    END 
END dac10_switches 
END LIBRARY 

