# stage4_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO stage4_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 51.45 BY 64.61 ;
    PIN vinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4 25.425 4.4 ;
        END
    END vinp
    PIN vinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 26.025 4 51.45 4.4 ;
        END
    END vinn
    PIN vrefp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 2.4 51.45 2.8 ;
        END
    END vrefp
    PIN vrefn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 1.6 51.45 2 ;
        END
    END vrefn
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4.8 51.45 5.2 ;
        END
    END vcm
    PIN sump
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 18.005 32.15 19.605 54.96 ;
        END
    END sump
    PIN sumn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 31.845 32.15 33.445 54.96 ;
        END
    END sumn
    PIN ampinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 5.6 6.53 6 ;
        END
    END ampinp
    PIN ampinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 44.92 5.6 51.45 6 ;
        END
    END ampinn
    PIN voutp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 3.2 25.425 3.6 ;
        END
    END voutp
    PIN voutn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 26.025 3.2 51.45 3.6 ;
        END
    END voutn
    PIN top_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.2 27.32 5.52 27.58 ;
                RECT 5.2 19.07 5.52 19.33 ;
        END
    END top_p_g
    PIN top_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.53 29.19 2.85 29.45 ;
                RECT 2.53 20.94 2.85 21.2 ;
        END
    END top_p_gb
    PIN share_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.2 10.82 5.52 11.08 ;
        END
    END share_p_g
    PIN share_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.53 12.69 2.85 12.95 ;
        END
    END share_p_gb
    PIN sample_f_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 11.55 27.32 11.87 27.58 ;
        END
    END sample_f_p_g
    PIN sample_f_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 8.88 29.19 9.2 29.45 ;
        END
    END sample_f_p_gb
    PIN flip_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 17.9 27.32 18.22 27.58 ;
        END
    END flip_p_g
    PIN flip_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 15.23 29.19 15.55 29.45 ;
        END
    END flip_p_gb
    PIN sample_s_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 24.25 27.32 24.57 27.58 ;
        END
    END sample_s_p_g
    PIN sample_s_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 21.58 29.19 21.9 29.45 ;
        END
    END sample_s_p_gb
    PIN dac_z_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 11.55 19.07 11.87 19.33 ;
        END
    END dac_z_p_g
    PIN dac_z_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 8.88 20.94 9.2 21.2 ;
        END
    END dac_z_p_gb
    PIN dac_p_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 17.9 19.07 18.22 19.33 ;
        END
    END dac_p_p_g
    PIN dac_p_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 15.23 20.94 15.55 21.2 ;
        END
    END dac_p_p_gb
    PIN dac_n_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 24.25 19.07 24.57 19.33 ;
        END
    END dac_n_p_g
    PIN dac_n_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 21.58 20.94 21.9 21.2 ;
        END
    END dac_n_p_gb
    PIN top_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 45.93 27.32 46.25 27.58 ;
                RECT 45.93 19.07 46.25 19.33 ;
        END
    END top_n_g
    PIN top_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 48.6 29.19 48.92 29.45 ;
                RECT 48.6 20.94 48.92 21.2 ;
        END
    END top_n_gb
    PIN share_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 45.93 10.82 46.25 11.08 ;
        END
    END share_n_g
    PIN share_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 48.6 12.69 48.92 12.95 ;
        END
    END share_n_gb
    PIN sample_f_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.58 27.32 39.9 27.58 ;
        END
    END sample_f_n_g
    PIN sample_f_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 42.25 29.19 42.57 29.45 ;
        END
    END sample_f_n_gb
    PIN flip_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 33.23 27.32 33.55 27.58 ;
        END
    END flip_n_g
    PIN flip_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 35.9 29.19 36.22 29.45 ;
        END
    END flip_n_gb
    PIN sample_s_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 26.88 27.32 27.2 27.58 ;
        END
    END sample_s_n_g
    PIN sample_s_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 29.55 29.19 29.87 29.45 ;
        END
    END sample_s_n_gb
    PIN dac_z_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.58 19.07 39.9 19.33 ;
        END
    END dac_z_n_g
    PIN dac_z_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 42.25 20.94 42.57 21.2 ;
        END
    END dac_z_n_gb
    PIN dac_p_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 33.23 19.07 33.55 19.33 ;
        END
    END dac_p_n_g
    PIN dac_p_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 35.9 20.94 36.22 21.2 ;
        END
    END dac_p_n_gb
    PIN dac_n_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 26.88 19.07 27.2 19.33 ;
        END
    END dac_n_n_g
    PIN dac_n_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 29.55 20.94 29.87 21.2 ;
        END
    END dac_n_n_gb
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 0.8 51.45 1.2 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 0 0 51.45 0.4 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.18 6.78 51.27 30.97 ;
        LAYER met1 ;
            RECT 0 6.78 51.45 35.65 ;
        LAYER met2 ;
            RECT 1.21 8.93 50.24 51.475 ;
        LAYER met3 ;
            RECT 1.23 0.01 50.22 64.61 ;
        LAYER met4 ;
            RECT 3.655 26.07 47.795 64.61 ;
        LAYER met5 ;
            RECT 3.925 25.86 47.525 33.75 ;
    END
END stage4_core
END LIBRARY

