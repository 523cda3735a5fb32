# clkgen_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO clkgen_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 63.5 BY 36.52 ;
    PIN clk
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 4.22 4.765 4.55 ;
                RECT 0.125 14.585 3.805 14.915 ;
        END
    END clk
    PIN dp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 29.735 28.875 30.065 ;
        END
    END dp
    PIN dn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 29.105 29.355 29.435 ;
        END
    END dn
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 14.01 0.125 14.34 8.33 ;
        END
    END phi1
    PIN phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 18.81 0.125 19.14 10.22 ;
        END
    END phi1d
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 27.45 0.125 27.78 5.18 ;
        END
    END phi2
    PIN phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 11.13 0.125 11.46 19.955 ;
        END
    END phi2d
    PIN phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 15.12 0.125 15.45 14.915 ;
        END
    END phi2d_p
    PIN phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 17.22 0.125 17.55 21.215 ;
        END
    END phi2d_z
    PIN phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 21.21 0.125 21.54 19.325 ;
        END
    END phi2d_n
    PIN sense_phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 47.405 6.11 63.375 6.44 ;
        END
    END sense_phi1
    PIN sense_phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 49.805 4.85 63.375 5.18 ;
        END
    END sense_phi1_b
    PIN sense_phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 52.205 4.22 63.375 4.55 ;
        END
    END sense_phi1d
    PIN sense_phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 54.605 6.74 63.375 7.07 ;
        END
    END sense_phi1d_b
    PIN sense_phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 57.005 5.48 63.375 5.81 ;
        END
    END sense_phi2
    PIN sense_phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 59.405 8 63.375 8.33 ;
        END
    END sense_phi2_b
    PIN sense_phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 41.165 19.625 63.375 19.955 ;
        END
    END sense_phi2d
    PIN sense_phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 43.565 15.215 63.375 15.545 ;
        END
    END sense_phi2d_b
    PIN sense_phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 45.965 17.105 63.375 17.435 ;
        END
    END sense_phi2d_p
    PIN sense_phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 48.365 14.585 63.375 14.915 ;
        END
    END sense_phi2d_p_b
    PIN sense_phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 50.765 16.475 63.375 16.805 ;
        END
    END sense_phi2d_z
    PIN sense_phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 53.165 15.845 63.375 16.175 ;
        END
    END sense_phi2d_z_b
    PIN sense_phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 55.565 18.365 63.375 18.695 ;
        END
    END sense_phi2d_n
    PIN sense_phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 57.965 17.735 63.375 18.065 ;
        END
    END sense_phi2d_n_b
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 61.425 0.125 61.745 28.65 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 63.375 0.415 ;
                RECT 0.125 36.105 63.375 36.395 ;
                RECT 0.125 0.415 0.415 36.105 ;
                RECT 63.085 0.415 63.375 36.105 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 63.375 36.395 ;
        LAYER met1 ;
            RECT 0.415 1.545 61.745 29.59 ;
        LAYER met2 ;
            RECT 2.975 2.045 60.415 35.125 ;
        LAYER met3 ;
            RECT 3.28 4.22 60.445 35.105 ;
        LAYER met4 ;
            RECT 3.45 4.22 35.94 34.475 ;
    END
END clkgen_core
END LIBRARY

