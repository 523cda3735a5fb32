# clkgen, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO clkgen
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 63.45 BY 80.845 ;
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
                RECT 0 72.015 30.29 72.345 ;
        END
    END dp
    PIN dn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 0 71.385 30.77 71.715 ;
        END
    END dn
    PIN phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 14.515 35.64 63.45 35.97 ;
        END
    END phi1
    PIN phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 4.745 36.27 63.45 36.6 ;
        END
    END phi1_b
    PIN phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 33.745 34.38 63.45 34.71 ;
        END
    END phi1d
    PIN phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 23.975 35.01 63.45 35.34 ;
        END
    END phi1d_b
    PIN phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 52.975 33.12 63.45 33.45 ;
        END
    END phi2
    PIN phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 43.205 33.75 63.45 34.08 ;
        END
    END phi2_b
    PIN phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 14.515 23.915 63.45 24.245 ;
        END
    END phi2d
    PIN phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 4.745 24.545 63.45 24.875 ;
        END
    END phi2d_b
    PIN phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 14.515 9.67 63.45 10 ;
        END
    END phi2d_p
    PIN phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 4.745 10.3 63.45 10.63 ;
        END
    END phi2d_p_b
    PIN phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 33.745 22.655 63.45 22.985 ;
        END
    END phi2d_z
    PIN phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 23.975 23.285 63.45 23.615 ;
        END
    END phi2d_z_b
    PIN phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 52.975 21.395 63.45 21.725 ;
        END
    END phi2d_n
    PIN phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met4 ;
                RECT 43.205 22.025 63.45 22.355 ;
        END
    END phi2d_n_b
    PIN sense_phi1
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 34.42 50.91 63.45 51.24 ;
        END
    END sense_phi1
    PIN sense_phi1_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 36.82 50.28 63.45 50.61 ;
        END
    END sense_phi1_b
    PIN sense_phi1d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 39.22 49.02 63.45 49.35 ;
        END
    END sense_phi1d
    PIN sense_phi1d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 41.62 48.39 63.45 48.72 ;
        END
    END sense_phi1d_b
    PIN sense_phi2
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 44.02 49.65 63.45 49.98 ;
        END
    END sense_phi2
    PIN sense_phi2_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 46.42 47.76 63.45 48.09 ;
        END
    END sense_phi2_b
    PIN sense_phi2d
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 35.38 61.905 63.45 62.235 ;
        END
    END sense_phi2d
    PIN sense_phi2d_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 37.78 58.125 63.45 58.455 ;
        END
    END sense_phi2d_b
    PIN sense_phi2d_p
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 40.18 56.865 63.45 57.195 ;
        END
    END sense_phi2d_p
    PIN sense_phi2d_p_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 42.58 60.645 63.45 60.975 ;
        END
    END sense_phi2d_p_b
    PIN sense_phi2d_z
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 44.98 57.495 63.45 57.825 ;
        END
    END sense_phi2d_z
    PIN sense_phi2d_z_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 47.38 58.755 63.45 59.085 ;
        END
    END sense_phi2d_z_b
    PIN sense_phi2d_n
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 49.78 59.385 63.45 59.715 ;
        END
    END sense_phi2d_n
    PIN sense_phi2d_n_b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 52.18 61.275 63.45 61.605 ;
        END
    END sense_phi2d_n_b
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 59.96 43.665 60.28 70.93 ;
        END
    END vdd
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0.72 12.2 1.04 35.97 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 63.325 0.415 ;
                RECT 0.125 80.43 63.325 80.72 ;
                RECT 0.125 0.415 0.415 80.43 ;
                RECT 63.035 0.415 63.325 80.43 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 63.325 80.72 ;
        LAYER met1 ;
            RECT 0.415 1.54 61.91 79.305 ;
        LAYER met2 ;
            RECT 0.72 3.025 60.28 78.035 ;
        LAYER met3 ;
            RECT 1.54 4.57 61.91 78.015 ;
        LAYER met4 ;
            RECT 1.945 9.67 53.305 78.015 ;
    END
END clkgen
END LIBRARY

