# sense_inv, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO sense_inv
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 4.76 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.07 1.745 1.33 2.065 ;
        END
    END a
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.55 0.82 1.81 3.725 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0 4.14 2.4 4.43 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0 0.13 2.4 0.42 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0 0.19 2.4 4.37 ;
        LAYER met1 ;
            RECT 0.675 0.275 1.84 4.285 ;
    END
END sense_inv
END LIBRARY

