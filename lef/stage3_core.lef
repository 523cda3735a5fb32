# stage3_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO stage3_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 43.49 BY 78.99 ;
    PIN vinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4 21.445 4.4 ;
        END
    END vinp
    PIN vinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 22.045 4 43.49 4.4 ;
        END
    END vinn
    PIN vrefp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 2.4 43.49 2.8 ;
        END
    END vrefp
    PIN vrefn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 1.6 43.49 2 ;
        END
    END vrefn
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4.8 43.49 5.2 ;
        END
    END vcm
    PIN sump
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 14.025 32.15 15.625 69.34 ;
        END
    END sump
    PIN sumn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 27.865 32.15 29.465 69.34 ;
        END
    END sumn
    PIN ampinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 5.6 7.32 6 ;
        END
    END ampinp
    PIN ampinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 36.17 5.6 43.49 6 ;
        END
    END ampinn
    PIN voutp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 3.2 21.445 3.6 ;
        END
    END voutp
    PIN voutn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 22.045 3.2 43.49 3.6 ;
        END
    END voutn
    PIN top_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.99 29.19 6.31 29.45 ;
                RECT 5.99 20.94 6.31 21.2 ;
        END
    END top_p_g
    PIN top_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.4 29.19 3.77 29.45 ;
                RECT 2.4 20.94 3.77 21.2 ;
        END
    END top_p_gb
    PIN share_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.99 12.69 6.31 12.95 ;
        END
    END share_p_g
    PIN share_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.4 12.69 3.77 12.95 ;
        END
    END share_p_gb
    PIN sample_f_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 13.13 29.19 13.45 29.45 ;
        END
    END sample_f_p_g
    PIN sample_f_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 9.54 29.19 10.91 29.45 ;
        END
    END sample_f_p_gb
    PIN flip_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.27 29.19 20.59 29.45 ;
        END
    END flip_p_g
    PIN flip_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 16.68 29.19 18.05 29.45 ;
        END
    END flip_p_gb
    PIN sample_s_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 13.13 20.94 13.45 21.2 ;
        END
    END sample_s_p_g
    PIN sample_s_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 9.54 20.94 10.91 21.2 ;
        END
    END sample_s_p_gb
    PIN dac_z_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.27 20.94 20.59 21.2 ;
        END
    END dac_z_p_g
    PIN dac_z_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 16.68 20.94 18.05 21.2 ;
        END
    END dac_z_p_gb
    PIN dac_p_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 13.13 12.69 13.45 12.95 ;
        END
    END dac_p_p_g
    PIN dac_p_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 9.54 12.69 10.91 12.95 ;
        END
    END dac_p_p_gb
    PIN dac_n_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.27 12.69 20.59 12.95 ;
        END
    END dac_n_p_g
    PIN dac_n_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 16.68 12.69 18.05 12.95 ;
        END
    END dac_n_p_gb
    PIN top_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 37.18 29.19 37.5 29.45 ;
                RECT 37.18 20.94 37.5 21.2 ;
        END
    END top_n_g
    PIN top_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.72 29.19 41.09 29.45 ;
                RECT 39.72 20.94 41.09 21.2 ;
        END
    END top_n_gb
    PIN share_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 37.18 12.69 37.5 12.95 ;
        END
    END share_n_g
    PIN share_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.72 12.69 41.09 12.95 ;
        END
    END share_n_gb
    PIN sample_f_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 30.04 29.19 30.36 29.45 ;
        END
    END sample_f_n_g
    PIN sample_f_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.58 29.19 33.95 29.45 ;
        END
    END sample_f_n_gb
    PIN flip_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 22.9 29.19 23.22 29.45 ;
        END
    END flip_n_g
    PIN flip_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 25.44 29.19 26.81 29.45 ;
        END
    END flip_n_gb
    PIN sample_s_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 30.04 20.94 30.36 21.2 ;
        END
    END sample_s_n_g
    PIN sample_s_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.58 20.94 33.95 21.2 ;
        END
    END sample_s_n_gb
    PIN dac_z_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 22.9 20.94 23.22 21.2 ;
        END
    END dac_z_n_g
    PIN dac_z_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 25.44 20.94 26.81 21.2 ;
        END
    END dac_z_n_gb
    PIN dac_p_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 30.04 12.69 30.36 12.95 ;
        END
    END dac_p_n_g
    PIN dac_p_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.58 12.69 33.95 12.95 ;
        END
    END dac_p_n_gb
    PIN dac_n_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 22.9 12.69 23.22 12.95 ;
        END
    END dac_n_n_g
    PIN dac_n_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 25.44 12.69 26.81 12.95 ;
        END
    END dac_n_n_gb
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 0.8 43.49 1.2 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 0 0 43.49 0.4 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.18 6.78 43.31 30.97 ;
        LAYER met1 ;
            RECT 0 6.78 43.49 35.65 ;
        LAYER met2 ;
            RECT 1.21 9.39 42.28 65.855 ;
        LAYER met3 ;
            RECT 1.23 0.01 42.26 78.99 ;
        LAYER met4 ;
            RECT 3.415 27.47 40.075 78.99 ;
        LAYER met5 ;
            RECT 4.715 27.26 38.775 33.75 ;
    END
END stage3_core
END LIBRARY

