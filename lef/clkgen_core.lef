# clkgen_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO clkgen_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 63.5 BY 36.62 ;
    PIN clk
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 4.27 4.765 4.6 ;
                RECT 0.125 14.685 3.805 15.015 ;
        END
    END clk
    PIN dp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 29.835 28.875 30.165 ;
        END
    END dp
    PIN dn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 29.205 29.355 29.535 ;
        END
    END dn
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 14.01 0.125 14.34 8.38 ;
        END
    END phi1
    PIN phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 18.81 0.125 19.14 10.27 ;
        END
    END phi1d
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 27.45 0.125 27.78 5.23 ;
        END
    END phi2
    PIN phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 11.13 0.125 11.46 20.055 ;
        END
    END phi2d
    PIN phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 15.12 0.125 15.45 15.015 ;
        END
    END phi2d_p
    PIN phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 17.22 0.125 17.55 21.315 ;
        END
    END phi2d_z
    PIN phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 21.21 0.125 21.54 19.425 ;
        END
    END phi2d_n
    PIN sense_phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 47.405 6.16 63.375 6.49 ;
        END
    END sense_phi1
    PIN sense_phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 49.805 4.9 63.375 5.23 ;
        END
    END sense_phi1_b
    PIN sense_phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 52.205 4.27 63.375 4.6 ;
        END
    END sense_phi1d
    PIN sense_phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 54.605 6.79 63.375 7.12 ;
        END
    END sense_phi1d_b
    PIN sense_phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 57.005 5.53 63.375 5.86 ;
        END
    END sense_phi2
    PIN sense_phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 59.405 8.05 63.375 8.38 ;
        END
    END sense_phi2_b
    PIN sense_phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 41.165 19.725 63.375 20.055 ;
        END
    END sense_phi2d
    PIN sense_phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 43.565 15.315 63.375 15.645 ;
        END
    END sense_phi2d_b
    PIN sense_phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 45.965 17.205 63.375 17.535 ;
        END
    END sense_phi2d_p
    PIN sense_phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 48.365 14.685 63.375 15.015 ;
        END
    END sense_phi2d_p_b
    PIN sense_phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 50.765 16.575 63.375 16.905 ;
        END
    END sense_phi2d_z
    PIN sense_phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 53.165 15.945 63.375 16.275 ;
        END
    END sense_phi2d_z_b
    PIN sense_phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 55.565 18.465 63.375 18.795 ;
        END
    END sense_phi2d_n
    PIN sense_phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 57.965 17.835 63.375 18.165 ;
        END
    END sense_phi2d_n_b
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 61.425 0.125 61.745 28.8 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 63.375 0.415 ;
                RECT 0.125 36.205 63.375 36.495 ;
                RECT 0.125 0.415 0.415 36.205 ;
                RECT 63.085 0.415 63.375 36.205 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 63.375 36.495 ;
        LAYER met1 ;
            RECT 0.415 1.595 61.745 29.69 ;
        LAYER met2 ;
            RECT 2.975 2.095 60.415 35.225 ;
        LAYER met3 ;
            RECT 3.28 4.27 60.445 35.205 ;
        LAYER met4 ;
            RECT 3.45 4.27 35.94 34.575 ;
    END
END clkgen_core
END LIBRARY

