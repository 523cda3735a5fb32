# stage3_core, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO stage3_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 43.38 BY 78.88 ;
    PIN vinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4 21.39 4.4 ;
        END
    END vinp
    PIN vinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 21.99 4 43.38 4.4 ;
        END
    END vinn
    PIN vrefp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 2.4 43.38 2.8 ;
        END
    END vrefp
    PIN vrefn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 1.6 43.38 2 ;
        END
    END vrefn
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 4.8 43.38 5.2 ;
        END
    END vcm
    PIN sump
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 13.97 32.04 15.57 69.23 ;
        END
    END sump
    PIN sumn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 27.81 32.04 29.41 69.23 ;
        END
    END sumn
    PIN ampinp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 5.6 7.265 6 ;
        END
    END ampinp
    PIN ampinn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 36.115 5.6 43.38 6 ;
        END
    END ampinn
    PIN voutp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 3.2 21.39 3.6 ;
        END
    END voutp
    PIN voutn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 21.99 3.2 43.38 3.6 ;
        END
    END voutn
    PIN top_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.935 29.135 6.255 29.395 ;
                RECT 5.935 20.885 6.255 21.145 ;
        END
    END top_p_g
    PIN top_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.345 29.135 3.715 29.395 ;
                RECT 2.345 20.885 3.715 21.145 ;
        END
    END top_p_gb
    PIN share_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.935 12.635 6.255 12.895 ;
        END
    END share_p_g
    PIN share_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.345 12.635 3.715 12.895 ;
        END
    END share_p_gb
    PIN sample_f_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 13.075 29.135 13.395 29.395 ;
        END
    END sample_f_p_g
    PIN sample_f_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 9.485 29.135 10.855 29.395 ;
        END
    END sample_f_p_gb
    PIN flip_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.215 29.135 20.535 29.395 ;
        END
    END flip_p_g
    PIN flip_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 16.625 29.135 17.995 29.395 ;
        END
    END flip_p_gb
    PIN sample_s_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 13.075 20.885 13.395 21.145 ;
        END
    END sample_s_p_g
    PIN sample_s_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 9.485 20.885 10.855 21.145 ;
        END
    END sample_s_p_gb
    PIN dac_z_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.215 20.885 20.535 21.145 ;
        END
    END dac_z_p_g
    PIN dac_z_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 16.625 20.885 17.995 21.145 ;
        END
    END dac_z_p_gb
    PIN dac_p_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 13.075 12.635 13.395 12.895 ;
        END
    END dac_p_p_g
    PIN dac_p_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 9.485 12.635 10.855 12.895 ;
        END
    END dac_p_p_gb
    PIN dac_n_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 20.215 12.635 20.535 12.895 ;
        END
    END dac_n_p_g
    PIN dac_n_p_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 16.625 12.635 17.995 12.895 ;
        END
    END dac_n_p_gb
    PIN top_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 37.125 29.135 37.445 29.395 ;
                RECT 37.125 20.885 37.445 21.145 ;
        END
    END top_n_g
    PIN top_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.665 29.135 41.035 29.395 ;
                RECT 39.665 20.885 41.035 21.145 ;
        END
    END top_n_gb
    PIN share_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 37.125 12.635 37.445 12.895 ;
        END
    END share_n_g
    PIN share_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 39.665 12.635 41.035 12.895 ;
        END
    END share_n_gb
    PIN sample_f_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 29.985 29.135 30.305 29.395 ;
        END
    END sample_f_n_g
    PIN sample_f_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.525 29.135 33.895 29.395 ;
        END
    END sample_f_n_gb
    PIN flip_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 22.845 29.135 23.165 29.395 ;
        END
    END flip_n_g
    PIN flip_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 25.385 29.135 26.755 29.395 ;
        END
    END flip_n_gb
    PIN sample_s_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 29.985 20.885 30.305 21.145 ;
        END
    END sample_s_n_g
    PIN sample_s_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.525 20.885 33.895 21.145 ;
        END
    END sample_s_n_gb
    PIN dac_z_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 22.845 20.885 23.165 21.145 ;
        END
    END dac_z_n_g
    PIN dac_z_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 25.385 20.885 26.755 21.145 ;
        END
    END dac_z_n_gb
    PIN dac_p_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 29.985 12.635 30.305 12.895 ;
        END
    END dac_p_n_g
    PIN dac_p_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 32.525 12.635 33.895 12.895 ;
        END
    END dac_p_n_gb
    PIN dac_n_n_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 22.845 12.635 23.165 12.895 ;
        END
    END dac_n_n_g
    PIN dac_n_n_gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 25.385 12.635 26.755 12.895 ;
        END
    END dac_n_n_gb
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 0.8 43.38 1.2 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 0 0 43.38 0.4 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 6.725 43.255 30.915 ;
        LAYER met1 ;
            RECT 0 6.725 43.38 35.54 ;
        LAYER met2 ;
            RECT 1.155 9.335 42.225 65.745 ;
        LAYER met3 ;
            RECT 1.175 0.01 42.205 78.88 ;
        LAYER met4 ;
            RECT 3.36 27.415 40.02 78.88 ;
        LAYER met5 ;
            RECT 4.66 27.205 38.72 33.64 ;
    END
END stage3_core
END LIBRARY

