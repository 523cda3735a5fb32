# tg_s1, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO tg_s1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 12.42 BY 9.19 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.03 3.055 10.34 3.635 ;
        END
    END a
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.03 5.555 10.34 6.135 ;
        END
    END b
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.33 7.285 3.42 7.545 ;
        END
    END g
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.685 7.285 9.935 7.545 ;
        END
    END gb
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 4.375 1.175 11.245 1.465 ;
                RECT 4.375 7.725 11.245 8.015 ;
                RECT 4.375 1.465 4.665 7.725 ;
                RECT 10.955 1.465 11.245 7.725 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 12.295 0.415 ;
                RECT 0.125 8.775 12.295 9.065 ;
                RECT 0.125 0.415 0.415 8.775 ;
                RECT 12.005 0.415 12.295 8.775 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 12.295 9.065 ;
        LAYER met1 ;
            RECT 1.06 2.29 10.31 6.9 ;
    END
END tg_s1
END LIBRARY

