# nor3_x1, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO nor3_x1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 6.09 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.59 2.235 0.85 2.555 ;
        END
    END a
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.07 2.235 1.33 2.555 ;
        END
    END b
    PIN c
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.55 2.235 1.81 2.555 ;
        END
    END c
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 2.03 0.685 2.29 5.305 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.62 2.4 5.91 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0.18 2.4 0.47 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0.24 2.4 5.85 ;
        LAYER met1 ;
            RECT 0.35 0.325 2.32 5.765 ;
    END
END nor3_x1
END LIBRARY

