# stage1_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO stage1_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 71.93 BY 82.74 ;
    PIN vinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4 35.665 4.4 ;
        END
    END vinp
    PIN vinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 36.265 4 71.93 4.4 ;
        END
    END vinn
    PIN vrefp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 2.4 71.93 2.8 ;
        END
    END vrefp
    PIN vrefn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 1.6 71.93 2 ;
        END
    END vrefn
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4.8 71.93 5.2 ;
        END
    END vcm
    PIN sump
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 7.485 35.9 9.085 73.09 ;
        END
    END sump
    PIN sumn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 62.845 35.9 64.445 73.09 ;
        END
    END sumn
    PIN ampinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 5.6 12.06 6 ;
        END
    END ampinp
    PIN ampinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 59.87 5.6 71.93 6 ;
        END
    END ampinn
    PIN voutp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 3.2 35.665 3.6 ;
        END
    END voutp
    PIN voutn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 36.265 3.2 71.93 3.6 ;
        END
    END voutn
    PIN top_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 9.055 32.94 11.145 33.2 ;
                RECT 9.055 23.44 11.145 23.7 ;
        END
    END top_p_g
    PIN top_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.54 32.94 6.79 33.2 ;
                RECT 2.54 23.44 6.79 23.7 ;
        END
    END top_p_gb
    PIN share_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 9.055 13.94 11.145 14.2 ;
        END
    END share_p_g
    PIN share_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.54 13.94 6.79 14.2 ;
        END
    END share_p_gb
    PIN sample_f_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.935 32.94 23.025 33.2 ;
        END
    END sample_f_p_g
    PIN sample_f_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 14.42 32.94 18.67 33.2 ;
        END
    END sample_f_p_gb
    PIN flip_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.815 32.94 34.905 33.2 ;
        END
    END flip_p_g
    PIN flip_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 26.3 32.94 30.55 33.2 ;
        END
    END flip_p_gb
    PIN sample_s_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.935 23.44 23.025 23.7 ;
        END
    END sample_s_p_g
    PIN sample_s_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 14.42 23.44 18.67 23.7 ;
        END
    END sample_s_p_gb
    PIN dac_z_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.815 23.44 34.905 23.7 ;
        END
    END dac_z_p_g
    PIN dac_z_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 26.3 23.44 30.55 23.7 ;
        END
    END dac_z_p_gb
    PIN dac_p_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.935 13.94 23.025 14.2 ;
        END
    END dac_p_p_g
    PIN dac_p_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 14.42 13.94 18.67 14.2 ;
        END
    END dac_p_p_gb
    PIN dac_n_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.815 13.94 34.905 14.2 ;
        END
    END dac_n_p_g
    PIN dac_n_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 26.3 13.94 30.55 14.2 ;
        END
    END dac_n_p_gb
    PIN top_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 60.785 32.94 62.875 33.2 ;
                RECT 60.785 23.44 62.875 23.7 ;
        END
    END top_n_g
    PIN top_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 65.14 32.94 69.39 33.2 ;
                RECT 65.14 23.44 69.39 23.7 ;
        END
    END top_n_gb
    PIN share_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 60.785 13.94 62.875 14.2 ;
        END
    END share_n_g
    PIN share_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 65.14 13.94 69.39 14.2 ;
        END
    END share_n_gb
    PIN sample_f_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 48.905 32.94 50.995 33.2 ;
        END
    END sample_f_n_g
    PIN sample_f_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 53.26 32.94 57.51 33.2 ;
        END
    END sample_f_n_gb
    PIN flip_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 37.025 32.94 39.115 33.2 ;
        END
    END flip_n_g
    PIN flip_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 41.38 32.94 45.63 33.2 ;
        END
    END flip_n_gb
    PIN sample_s_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 48.905 23.44 50.995 23.7 ;
        END
    END sample_s_n_g
    PIN sample_s_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 53.26 23.44 57.51 23.7 ;
        END
    END sample_s_n_gb
    PIN dac_z_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 37.025 23.44 39.115 23.7 ;
        END
    END dac_z_n_g
    PIN dac_z_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 41.38 23.44 45.63 23.7 ;
        END
    END dac_z_n_gb
    PIN dac_p_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 48.905 13.94 50.995 14.2 ;
        END
    END dac_p_n_g
    PIN dac_p_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 53.26 13.94 57.51 14.2 ;
        END
    END dac_p_n_gb
    PIN dac_n_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 37.025 13.94 39.115 14.2 ;
        END
    END dac_n_n_g
    PIN dac_n_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 41.38 13.94 45.63 14.2 ;
        END
    END dac_n_n_gb
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 0.8 71.93 1.2 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 0 0 71.93 0.4 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.18 6.78 71.75 34.72 ;
        LAYER met1 ;
            RECT 0 6.78 71.93 39.4 ;
        LAYER met2 ;
            RECT 1.21 9.71 70.72 69.605 ;
        LAYER met3 ;
            RECT 1.23 0.01 70.7 82.74 ;
        LAYER met4 ;
            RECT 1.655 30.91 70.275 82.74 ;
        LAYER met5 ;
            RECT 7.485 30.7 64.445 37.5 ;
    END
END stage1_core
END LIBRARY

