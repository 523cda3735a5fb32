# inv_x2, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO inv_x2
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 6.04 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.59 2.185 0.85 2.505 ;
        END
    END a
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.07 0.63 1.33 5.405 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.57 1.44 5.86 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0.13 1.44 0.42 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0.19 1.44 5.8 ;
        LAYER met1 ;
            RECT 0.37 0.275 1.36 5.715 ;
    END
END inv_x2
END LIBRARY

