# clkgen_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO clkgen_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 149.63 BY 32.73 ;
    PIN clk
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 37.95 18.365 81.52 18.695 ;
        END
    END clk
    PIN dp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 39.39 28.445 48.4 28.775 ;
        END
    END dp
    PIN dn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 40.83 29.705 48.88 30.035 ;
        END
    END dn
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 83.365 22.145 84.105 22.475 ;
        END
    END phi1
    PIN phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 88.165 18.365 88.905 18.695 ;
        END
    END phi1d
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 91.525 23.405 92.265 23.735 ;
        END
    END phi2
    PIN phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 96.325 24.665 97.065 24.995 ;
        END
    END phi2d
    PIN phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 99.685 24.665 100.425 24.995 ;
        END
    END phi2d_p
    PIN phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 103.045 24.665 103.785 24.995 ;
        END
    END phi2d_z
    PIN phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 106.405 24.035 107.145 24.365 ;
        END
    END phi2d_n
    PIN sense_phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.245 18.365 2.985 18.695 ;
        END
    END sense_phi1
    PIN sense_phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 4.645 18.365 5.385 18.695 ;
        END
    END sense_phi1_b
    PIN sense_phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 7.045 18.365 7.785 18.695 ;
        END
    END sense_phi1d
    PIN sense_phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 9.445 18.365 10.185 18.695 ;
        END
    END sense_phi1d_b
    PIN sense_phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 11.845 18.365 12.585 18.695 ;
        END
    END sense_phi2
    PIN sense_phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 14.245 18.365 14.985 18.695 ;
        END
    END sense_phi2_b
    PIN sense_phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 16.645 18.365 17.385 18.695 ;
        END
    END sense_phi2d
    PIN sense_phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 19.045 18.365 19.785 18.695 ;
        END
    END sense_phi2d_b
    PIN sense_phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 21.445 18.365 22.185 18.695 ;
        END
    END sense_phi2d_p
    PIN sense_phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 23.845 18.365 24.585 18.695 ;
        END
    END sense_phi2d_p_b
    PIN sense_phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 26.245 18.365 26.985 18.695 ;
        END
    END sense_phi2d_z
    PIN sense_phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 28.645 18.365 29.385 18.695 ;
        END
    END sense_phi2d_z_b
    PIN sense_phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 31.045 18.365 31.785 18.695 ;
        END
    END sense_phi2d_n
    PIN sense_phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 33.445 18.365 34.185 18.695 ;
        END
    END sense_phi2d_n_b
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 37.415 6.985 38.855 7.275 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 149.505 0.415 ;
                RECT 0.125 32.315 149.505 32.605 ;
                RECT 0.125 0.415 0.415 32.315 ;
                RECT 149.215 0.415 149.505 32.315 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 149.505 32.605 ;
        LAYER met1 ;
            RECT 0.125 1.54 148.215 17.24 ;
        LAYER met2 ;
            RECT 2.455 2.045 147.305 31.315 ;
        LAYER met3 ;
            RECT 2.91 18.365 147.33 31.295 ;
    END
END clkgen_core
END LIBRARY

