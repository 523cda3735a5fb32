# clkgen_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO clkgen_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 60.62 BY 35.89 ;
    PIN clk
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 4.22 4.765 4.55 ;
        END
    END clk
    PIN dp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 28.475 28.875 28.805 ;
        END
    END dp
    PIN dn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0.125 27.845 29.355 28.175 ;
        END
    END dn
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 6.81 0.125 7.14 6.44 ;
        END
    END phi1
    PIN phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 11.61 0.125 11.94 4.55 ;
        END
    END phi1d
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 14.97 0.125 15.3 5.18 ;
        END
    END phi2
    PIN phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 7.44 0.125 7.77 16.175 ;
        END
    END phi2d
    PIN phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 10.8 0.125 11.13 16.805 ;
        END
    END phi2d_p
    PIN phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 13.53 0.125 13.86 16.805 ;
        END
    END phi2d_z
    PIN phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 16.89 0.125 17.22 17.435 ;
        END
    END phi2d_n
    PIN sense_phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 33.005 7.37 60.495 7.7 ;
        END
    END sense_phi1
    PIN sense_phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 35.405 6.74 60.495 7.07 ;
        END
    END sense_phi1_b
    PIN sense_phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 37.805 5.48 60.495 5.81 ;
        END
    END sense_phi1d
    PIN sense_phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 40.205 4.85 60.495 5.18 ;
        END
    END sense_phi1d_b
    PIN sense_phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 42.605 6.11 60.495 6.44 ;
        END
    END sense_phi2
    PIN sense_phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 45.005 4.22 60.495 4.55 ;
        END
    END sense_phi2_b
    PIN sense_phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 33.965 18.365 60.495 18.695 ;
        END
    END sense_phi2d
    PIN sense_phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 36.365 14.585 60.495 14.915 ;
        END
    END sense_phi2d_b
    PIN sense_phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 38.765 13.325 60.495 13.655 ;
        END
    END sense_phi2d_p
    PIN sense_phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 41.165 17.105 60.495 17.435 ;
        END
    END sense_phi2d_p_b
    PIN sense_phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 43.565 13.955 60.495 14.285 ;
        END
    END sense_phi2d_z
    PIN sense_phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 45.965 15.215 60.495 15.545 ;
        END
    END sense_phi2d_z_b
    PIN sense_phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 48.365 15.845 60.495 16.175 ;
        END
    END sense_phi2d_n
    PIN sense_phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 50.765 17.735 60.495 18.065 ;
        END
    END sense_phi2d_n_b
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 58.545 0.125 58.865 27.39 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 60.495 0.415 ;
                RECT 0.125 35.475 60.495 35.765 ;
                RECT 0.125 0.415 0.415 35.475 ;
                RECT 60.205 0.415 60.495 35.475 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 60.495 35.765 ;
        LAYER met1 ;
            RECT 0.415 1.545 58.865 28.33 ;
        LAYER met2 ;
            RECT 2.975 2.045 55.245 34.495 ;
        LAYER met3 ;
            RECT 2.945 4.22 55.275 34.475 ;
        LAYER met4 ;
            RECT 9.39 4.22 25.38 34.475 ;
    END
END clkgen_core
END LIBRARY

