# rc_load, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO rc_load
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 6.24 BY 6.09 ;
    PIN node
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.99 2.235 3.25 2.555 ;
        END
    END node
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.62 6.24 5.91 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0.18 6.24 0.47 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0.24 6.24 5.85 ;
        LAYER met1 ;
            RECT 0.535 0.325 5.705 1.895 ;
    END
END rc_load
END LIBRARY

