# nor2_x1, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO nor2_x1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 6.04 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.59 2.185 0.85 2.505 ;
        END
    END a
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.07 2.185 1.33 2.505 ;
        END
    END b
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.55 0.635 1.81 5.255 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 5.57 1.92 5.86 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0.13 1.92 0.42 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0.19 1.92 5.8 ;
        LAYER met1 ;
            RECT 0.35 0.665 1.84 5.715 ;
    END
END nor2_x1
END LIBRARY

