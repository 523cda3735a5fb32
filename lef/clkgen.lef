# clkgen, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO clkgen
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 72.42 BY 81.575 ;
    PIN clk
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0 47.81 6.18 48.14 ;
        END
    END clk
    PIN dp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0 73.375 30.29 73.705 ;
        END
    END dp
    PIN dn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0 72.745 30.77 73.075 ;
        END
    END dn
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 17.395 28.2 71.16 28.53 ;
                RECT 71.16 28.215 72.09 28.515 ;
                RECT 72.09 28.2 72.42 28.53 ;
        END
    END phi1
    PIN phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 7.625 26.97 71.16 27.3 ;
                RECT 71.16 26.985 72.09 27.285 ;
                RECT 72.09 26.97 72.42 27.3 ;
        END
    END phi1_b
    PIN phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 36.625 30.66 71.16 30.99 ;
                RECT 71.16 30.675 72.09 30.975 ;
                RECT 72.09 30.66 72.42 30.99 ;
        END
    END phi1d
    PIN phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 26.855 29.43 71.16 29.76 ;
                RECT 71.16 29.445 72.09 29.745 ;
                RECT 72.09 29.43 72.42 29.76 ;
        END
    END phi1d_b
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 55.855 33.12 71.16 33.45 ;
                RECT 71.16 33.135 72.09 33.435 ;
                RECT 72.09 33.12 72.42 33.45 ;
        END
    END phi2
    PIN phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 46.085 31.89 71.16 32.22 ;
                RECT 71.16 31.905 72.09 32.205 ;
                RECT 72.09 31.89 72.42 32.22 ;
        END
    END phi2_b
    PIN phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 17.395 16.475 71.16 16.805 ;
                RECT 71.16 16.49 72.09 16.79 ;
                RECT 72.09 16.475 72.42 16.805 ;
        END
    END phi2d
    PIN phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 7.625 15.245 71.16 15.575 ;
                RECT 71.16 15.26 72.09 15.56 ;
                RECT 72.09 15.245 72.42 15.575 ;
        END
    END phi2d_b
    PIN phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 17.395 9.67 71.16 10 ;
                RECT 71.16 9.685 72.09 9.985 ;
                RECT 72.09 9.67 72.42 10 ;
        END
    END phi2d_p
    PIN phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 7.625 8.44 71.16 8.77 ;
                RECT 71.16 8.455 72.09 8.755 ;
                RECT 72.09 8.44 72.42 8.77 ;
        END
    END phi2d_p_b
    PIN phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 36.625 18.935 71.16 19.265 ;
                RECT 71.16 18.95 72.09 19.25 ;
                RECT 72.09 18.935 72.42 19.265 ;
        END
    END phi2d_z
    PIN phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 26.855 17.705 71.16 18.035 ;
                RECT 71.16 17.72 72.09 18.02 ;
                RECT 72.09 17.705 72.42 18.035 ;
        END
    END phi2d_z_b
    PIN phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 55.855 21.395 71.16 21.725 ;
                RECT 71.16 21.41 72.09 21.71 ;
                RECT 72.09 21.395 72.42 21.725 ;
        END
    END phi2d_n
    PIN phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 46.085 20.165 71.16 20.495 ;
                RECT 71.16 20.18 72.09 20.48 ;
                RECT 72.09 20.165 72.42 20.495 ;
        END
    END phi2d_n_b
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 62.84 43.665 63.16 72.34 ;
        END
    END vdd
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 3.6 12.2 3.92 35.97 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 71.77 0.415 ;
                RECT 0.125 81.16 71.77 81.45 ;
                RECT 0.125 0.415 0.415 81.16 ;
                RECT 71.48 0.415 71.77 81.16 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 71.77 81.45 ;
        LAYER met1 ;
            RECT 0.415 1.54 64.79 80.035 ;
        LAYER met2 ;
            RECT 3.6 3.025 71.81 78.765 ;
        LAYER met3 ;
            RECT 1.54 4.57 71.79 78.745 ;
        LAYER met4 ;
            RECT 4.825 7.825 72.42 78.115 ;
    END
END clkgen
END LIBRARY

