# clkgen, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO clkgen
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 66.33 BY 81.475 ;
    PIN clk
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0 47.76 6.18 48.09 ;
        END
    END clk
    PIN dp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0 73.275 30.29 73.605 ;
        END
    END dp
    PIN dn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0 72.645 30.77 72.975 ;
        END
    END dn
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 17.395 35.64 66.33 35.97 ;
        END
    END phi1
    PIN phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 7.625 36.27 66.33 36.6 ;
        END
    END phi1_b
    PIN phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 36.625 34.38 66.33 34.71 ;
        END
    END phi1d
    PIN phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 26.855 35.01 66.33 35.34 ;
        END
    END phi1d_b
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 55.855 33.12 66.33 33.45 ;
        END
    END phi2
    PIN phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 46.085 33.75 66.33 34.08 ;
        END
    END phi2_b
    PIN phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 17.395 23.915 66.33 24.245 ;
        END
    END phi2d
    PIN phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 7.625 24.545 66.33 24.875 ;
        END
    END phi2d_b
    PIN phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 17.395 9.67 66.33 10 ;
        END
    END phi2d_p
    PIN phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 7.625 10.3 66.33 10.63 ;
        END
    END phi2d_p_b
    PIN phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 36.625 22.655 66.33 22.985 ;
        END
    END phi2d_z
    PIN phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 26.855 23.285 66.33 23.615 ;
        END
    END phi2d_z_b
    PIN phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 55.855 21.395 66.33 21.725 ;
        END
    END phi2d_n
    PIN phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 46.085 22.025 66.33 22.355 ;
        END
    END phi2d_n_b
    PIN sense_phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 48.82 49.65 66.33 49.98 ;
        END
    END sense_phi1
    PIN sense_phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 51.22 48.39 66.33 48.72 ;
        END
    END sense_phi1_b
    PIN sense_phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 53.62 47.76 66.33 48.09 ;
        END
    END sense_phi1d
    PIN sense_phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 56.02 50.28 66.33 50.61 ;
        END
    END sense_phi1d_b
    PIN sense_phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 58.42 49.02 66.33 49.35 ;
        END
    END sense_phi2
    PIN sense_phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 60.82 51.54 66.33 51.87 ;
        END
    END sense_phi2_b
    PIN sense_phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 42.58 63.165 66.33 63.495 ;
        END
    END sense_phi2d
    PIN sense_phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 44.98 58.755 66.33 59.085 ;
        END
    END sense_phi2d_b
    PIN sense_phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 47.38 60.645 66.33 60.975 ;
        END
    END sense_phi2d_p
    PIN sense_phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 49.78 58.125 66.33 58.455 ;
        END
    END sense_phi2d_p_b
    PIN sense_phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 52.18 60.015 66.33 60.345 ;
        END
    END sense_phi2d_z
    PIN sense_phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 54.58 59.385 66.33 59.715 ;
        END
    END sense_phi2d_z_b
    PIN sense_phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 56.98 61.905 66.33 62.235 ;
        END
    END sense_phi2d_n
    PIN sense_phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 59.38 61.275 66.33 61.605 ;
        END
    END sense_phi2d_n_b
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 62.84 43.665 63.16 72.19 ;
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
                RECT 0.125 0.125 66.205 0.415 ;
                RECT 0.125 81.06 66.205 81.35 ;
                RECT 0.125 0.415 0.415 81.06 ;
                RECT 65.915 0.415 66.205 81.06 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 66.205 81.35 ;
        LAYER met1 ;
            RECT 0.415 1.54 64.79 79.935 ;
        LAYER met2 ;
            RECT 3.6 3.025 63.16 78.665 ;
        LAYER met3 ;
            RECT 1.54 4.57 64.79 78.645 ;
        LAYER met4 ;
            RECT 4.825 9.67 56.185 78.015 ;
    END
END clkgen
END LIBRARY

