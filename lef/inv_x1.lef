# inv_x1, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO inv_x1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 6.09 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.59 2.235 0.85 2.555 ;
        END
    END a
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.07 0.685 1.33 5.235 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.62 1.44 5.91 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0.18 1.44 0.47 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0.24 1.44 5.85 ;
        LAYER met1 ;
            RECT 0.37 0.325 1.36 5.765 ;
    END
END inv_x1
END LIBRARY

