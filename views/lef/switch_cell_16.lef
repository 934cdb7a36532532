# switch_cell_16 written by codtile from descriptions/dac10.toml; do not edit
VERSION 5.8 ; 
MACRO switch_cell_16
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 16.41 BY 24.165 ;
    PIN VDDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0 11.615 16.41 13.235 ; 
        END 
    END VDDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0 0 16.41 0.67 ; 
        END 
    END VSS 
    PIN D 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 4.02 0 4.28 1.5 ; 
        END 
    END D 
    PIN CLK 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 6.19 0 6.45 1.5 ; 
        END 
    END CLK 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.14 22.545 10.27 22.835 ; 
        END 
    END TAIL 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.14 14.41 10.27 14.7 ; 
        END 
    END VCAS 
    PIN OUTP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.47 15.11 6.76 21.46 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 9.65 15.11 9.94 21.46 ; 
        END 
    END OUTN 
    OBS 
        LAYER li1 ;
            RECT 0.59 2.245 0.76 5.975 ; 
            RECT 2.18 2.245 2.35 5.975 ; 
            RECT 3.77 2.245 3.94 5.975 ; 
            RECT 1.39 6.99 1.56 9.02 ; 
            RECT 2.18 6.99 2.35 9.02 ; 
            RECT 2.97 6.99 3.14 9.02 ; 
            RECT 1.39 10.26 1.56 10.59 ; 
            RECT 2.18 10.26 2.35 10.59 ; 
            RECT 2.97 10.26 3.14 10.59 ; 
            RECT 2.18 5.975 2.35 6.99 ; 
            RECT 0.59 5.975 0.76 6.565 ; 
            RECT 0.59 6.395 1.56 6.565 ; 
            RECT 1.39 6.395 1.56 6.99 ; 
            RECT 3.77 5.975 3.94 6.965 ; 
            RECT 2.97 6.795 3.94 6.965 ; 
            RECT 2.97 6.795 3.14 6.99 ; 
            RECT 1.785 9.2 1.955 9.55 ; 
            RECT 2.575 9.72 2.745 10.07 ; 
            RECT 2.97 9.02 3.14 9.46 ; 
            RECT 2.97 9.29 3.14 9.46 ; 
            RECT 2.97 9.29 3.14 10.26 ; 
            RECT 1.785 9.29 2.97 9.46 ; 
            RECT 1.39 9.02 1.56 9.98 ; 
            RECT 1.39 9.81 1.56 9.98 ; 
            RECT 1.39 9.81 1.56 10.26 ; 
            RECT 1.56 9.81 2.745 9.98 ; 
            RECT 6.53 2.245 6.7 5.975 ; 
            RECT 8.12 2.245 8.29 5.975 ; 
            RECT 9.71 2.245 9.88 5.975 ; 
            RECT 7.33 6.99 7.5 9.02 ; 
            RECT 8.12 6.99 8.29 9.02 ; 
            RECT 8.91 6.99 9.08 9.02 ; 
            RECT 7.33 10.26 7.5 10.59 ; 
            RECT 8.12 10.26 8.29 10.59 ; 
            RECT 8.91 10.26 9.08 10.59 ; 
            RECT 8.12 5.975 8.29 6.99 ; 
            RECT 6.53 5.975 6.7 6.565 ; 
            RECT 6.53 6.395 7.5 6.565 ; 
            RECT 7.33 6.395 7.5 6.99 ; 
            RECT 9.71 5.975 9.88 6.965 ; 
            RECT 8.91 6.795 9.88 6.965 ; 
            RECT 8.91 6.795 9.08 6.99 ; 
            RECT 7.725 9.2 7.895 9.55 ; 
            RECT 8.515 9.72 8.685 10.07 ; 
            RECT 8.91 9.02 9.08 9.46 ; 
            RECT 8.91 9.29 9.08 9.46 ; 
            RECT 8.91 9.29 9.08 10.26 ; 
            RECT 7.725 9.29 8.91 9.46 ; 
            RECT 7.33 9.02 7.5 9.98 ; 
            RECT 7.33 9.81 7.5 9.98 ; 
            RECT 7.33 9.81 7.5 10.26 ; 
            RECT 7.5 9.81 8.685 9.98 ; 
            RECT 4.36 2.195 4.53 2.525 ; 
            RECT 5.15 2.195 5.32 2.525 ; 
            RECT 5.94 2.195 6.11 2.525 ; 
            RECT 4.36 10.21 4.53 11.22 ; 
            RECT 5.15 10.21 5.32 11.22 ; 
            RECT 5.94 10.21 6.11 11.22 ; 
            RECT 4.36 2.525 4.53 10.21 ; 
            RECT 5.94 2.525 6.11 10.21 ; 
            RECT 1.5 11.675 8.97 11.845 ; 
            RECT 2.18 10.59 2.35 11.675 ; 
            RECT 8.12 10.59 8.29 11.675 ; 
            RECT 5.15 11.22 5.32 11.675 ; 
            RECT 0.48 0.44 9.99 0.61 ; 
            RECT 2.18 0.61 2.35 2.245 ; 
            RECT 8.12 0.61 8.29 2.245 ; 
            RECT 5.15 0.61 5.32 2.195 ; 
            RECT 0.985 1.565 1.155 1.915 ; 
            RECT 3.375 1.565 3.545 1.915 ; 
            RECT 5.94 1.655 6.11 2.525 ; 
            RECT 2.575 1.565 2.745 1.915 ; 
            RECT 2.575 1.255 2.745 1.915 ; 
            RECT 4.755 1.565 4.925 1.915 ; 
            RECT 4.755 1.255 4.925 1.915 ; 
            RECT 5.545 1.565 5.715 1.915 ; 
            RECT 5.545 1.255 5.715 1.915 ; 
            RECT 6.925 1.565 7.095 1.915 ; 
            RECT 6.925 1.255 7.095 1.915 ; 
            RECT 9.315 1.565 9.485 1.915 ; 
            RECT 9.315 1.255 9.485 1.915 ; 
            RECT 1.785 1.565 1.955 1.915 ; 
            RECT 1.785 0.855 1.955 1.915 ; 
            RECT 4.36 0.855 4.53 2.525 ; 
            RECT 7.725 6.305 7.895 6.655 ; 
            RECT 8.515 6.305 8.685 6.655 ; 
            RECT 8.515 6.305 8.685 6.965 ; 
            RECT 6.53 15.06 6.7 21.51 ; 
            RECT 8.12 15.06 8.29 21.51 ; 
            RECT 9.71 15.06 9.88 21.51 ; 
            RECT 6.925 14.38 7.095 14.73 ; 
            RECT 9.315 14.38 9.485 14.73 ; 
            RECT 7.725 21.84 7.895 22.19 ; 
            RECT 8.515 21.84 8.685 22.19 ; 
            RECT 6.51 22.605 9.9 22.775 ; 
            RECT 8.12 15.06 8.29 22.775 ; 
            RECT 5.555 13.405 5.725 23.665 ; 
            RECT 10.685 13.405 10.855 23.665 ; 
        LAYER met1 ;
            RECT 0 11.615 10.47 13.235 ; 
            RECT 0 0 10.47 0.67 ; 
            RECT 0.925 1.61 6.17 1.87 ; 
            RECT 2.515 1.21 4.985 1.47 ; 
            RECT 5.485 1.21 9.545 1.47 ; 
            RECT 1.725 0.81 4.59 1.07 ; 
            RECT 1.33 6.35 7.955 6.61 ; 
            RECT 3.71 6.75 8.745 7.01 ; 
            RECT 7.255 9.765 7.575 10.025 ; 
            RECT 8.835 9.245 9.155 9.505 ; 
            RECT 7.665 21.87 7.955 22.16 ; 
            RECT 8.455 21.87 8.745 22.16 ; 
            RECT 7.65 21.87 7.97 22.16 ; 
            RECT 8.44 21.87 8.76 22.16 ; 
            RECT 5.51 11.615 5.77 23.665 ; 
            RECT 10.64 11.615 10.9 23.665 ; 
        LAYER met2 ;
            RECT 7.285 9.735 7.545 13.235 ; 
            RECT 8.865 9.215 9.125 13.235 ; 
            RECT 7.285 12.915 7.545 13.865 ; 
            RECT 7.285 13.605 7.94 13.865 ; 
            RECT 7.68 13.605 7.94 22.175 ; 
            RECT 8.865 12.915 9.125 13.865 ; 
            RECT 8.47 13.605 9.125 13.865 ; 
            RECT 8.47 13.605 8.73 22.175 ; 
            RECT 5.51 11.615 5.77 23.665 ; 
            RECT 10.64 11.615 10.9 23.665 ; 
            RECT 2.53 9.765 7.575 10.025 ; 
            RECT 2.53 9.765 2.79 18.46 ; 
            RECT 8.835 9.765 13.88 10.025 ; 
            RECT 13.62 9.765 13.88 18.46 ; 
    END 
END switch_cell_16 
END LIBRARY 

