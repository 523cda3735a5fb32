# stage2_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO stage2_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 52.97 BY 82.74 ;
    PIN vinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4 26.185 4.4 ;
        END
    END vinp
    PIN vinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 26.785 4 52.97 4.4 ;
        END
    END vinn
    PIN vrefp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 2.4 52.97 2.8 ;
        END
    END vrefp
    PIN vrefn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 1.6 52.97 2 ;
        END
    END vrefn
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4.8 52.97 5.2 ;
        END
    END vcm
    PIN sump
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 11.845 35.9 13.445 73.09 ;
        END
    END sump
    PIN sumn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 39.525 35.9 41.125 73.09 ;
        END
    END sumn
    PIN ampinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 5.6 8.9 6 ;
        END
    END ampinp
    PIN ampinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 44.07 5.6 52.97 6 ;
        END
    END ampinn
    PIN voutp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 3.2 26.185 3.6 ;
        END
    END voutp
    PIN voutn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 26.785 3.2 52.97 3.6 ;
        END
    END voutn
    PIN top_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 6.65 31.69 8.02 31.95 ;
                RECT 6.65 22.19 8.02 22.45 ;
        END
    END top_p_g
    PIN top_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.435 32.94 4.525 33.2 ;
                RECT 2.435 23.44 4.525 23.7 ;
        END
    END top_p_gb
    PIN share_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 6.65 12.69 8.02 12.95 ;
        END
    END share_p_g
    PIN share_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.435 13.94 4.525 14.2 ;
        END
    END share_p_gb
    PIN sample_f_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 15.37 31.69 16.74 31.95 ;
        END
    END sample_f_p_g
    PIN sample_f_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 11.155 32.94 13.245 33.2 ;
        END
    END sample_f_p_gb
    PIN flip_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 24.09 31.69 25.46 31.95 ;
        END
    END flip_p_g
    PIN flip_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 19.875 32.94 21.965 33.2 ;
        END
    END flip_p_gb
    PIN sample_s_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 15.37 22.19 16.74 22.45 ;
        END
    END sample_s_p_g
    PIN sample_s_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 11.155 23.44 13.245 23.7 ;
        END
    END sample_s_p_gb
    PIN dac_z_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 24.09 22.19 25.46 22.45 ;
        END
    END dac_z_p_g
    PIN dac_z_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 19.875 23.44 21.965 23.7 ;
        END
    END dac_z_p_gb
    PIN dac_p_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 15.37 12.69 16.74 12.95 ;
        END
    END dac_p_p_g
    PIN dac_p_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 11.155 13.94 13.245 14.2 ;
        END
    END dac_p_p_gb
    PIN dac_n_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 24.09 12.69 25.46 12.95 ;
        END
    END dac_n_p_g
    PIN dac_n_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 19.875 13.94 21.965 14.2 ;
        END
    END dac_n_p_gb
    PIN top_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 44.95 31.69 46.32 31.95 ;
                RECT 44.95 22.19 46.32 22.45 ;
        END
    END top_n_g
    PIN top_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 48.445 32.94 50.535 33.2 ;
                RECT 48.445 23.44 50.535 23.7 ;
        END
    END top_n_gb
    PIN share_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 44.95 12.69 46.32 12.95 ;
        END
    END share_n_g
    PIN share_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 48.445 13.94 50.535 14.2 ;
        END
    END share_n_gb
    PIN sample_f_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 36.23 31.69 37.6 31.95 ;
        END
    END sample_f_n_g
    PIN sample_f_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.725 32.94 41.815 33.2 ;
        END
    END sample_f_n_gb
    PIN flip_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 27.51 31.69 28.88 31.95 ;
        END
    END flip_n_g
    PIN flip_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 31.005 32.94 33.095 33.2 ;
        END
    END flip_n_gb
    PIN sample_s_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 36.23 22.19 37.6 22.45 ;
        END
    END sample_s_n_g
    PIN sample_s_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.725 23.44 41.815 23.7 ;
        END
    END sample_s_n_gb
    PIN dac_z_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 27.51 22.19 28.88 22.45 ;
        END
    END dac_z_n_g
    PIN dac_z_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 31.005 23.44 33.095 23.7 ;
        END
    END dac_z_n_gb
    PIN dac_p_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 36.23 12.69 37.6 12.95 ;
        END
    END dac_p_n_g
    PIN dac_p_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.725 13.94 41.815 14.2 ;
        END
    END dac_p_n_gb
    PIN dac_n_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 27.51 12.69 28.88 12.95 ;
        END
    END dac_n_n_g
    PIN dac_n_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 31.005 13.94 33.095 14.2 ;
        END
    END dac_n_n_gb
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 0.8 52.97 1.2 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 0 0 52.97 0.4 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.18 6.78 52.79 34.72 ;
        LAYER met1 ;
            RECT 0 6.78 52.97 39.4 ;
        LAYER met2 ;
            RECT 1.21 9.39 51.76 69.605 ;
        LAYER met3 ;
            RECT 1.23 0.01 51.74 82.74 ;
        LAYER met4 ;
            RECT 3.815 29.97 49.155 82.74 ;
        LAYER met5 ;
            RECT 7.295 29.76 45.675 37.5 ;
    END
END stage2_core
END LIBRARY

