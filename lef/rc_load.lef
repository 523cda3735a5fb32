# rc_load, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO rc_load
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 6.24 BY 6.04 ;
    PIN node
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.99 2.185 3.25 2.505 ;
        END
    END node
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.57 6.24 5.86 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0.13 6.24 0.42 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0.19 6.24 5.8 ;
        LAYER met1 ;
            RECT 0.535 0.275 5.705 1.845 ;
    END
END rc_load
END LIBRARY

