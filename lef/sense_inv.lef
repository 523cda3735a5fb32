# sense_inv, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO sense_inv
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 4.81 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.07 1.795 1.33 2.115 ;
        END
    END a
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.55 0.87 1.81 3.775 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 4.19 2.4 4.48 ;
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
            RECT 0 0.24 2.4 4.42 ;
        LAYER met1 ;
            RECT 0.675 0.325 1.84 4.335 ;
    END
END sense_inv
END LIBRARY

