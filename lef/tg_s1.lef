# tg_s1, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO tg_s1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 12.53 BY 9.3 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.085 3.11 10.395 3.69 ;
        END
    END a
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 1.085 5.61 10.395 6.19 ;
        END
    END b
    PIN g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.385 7.34 3.475 7.6 ;
        END
    END g
    PIN gb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 5.74 7.34 9.99 7.6 ;
        END
    END gb
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 4.43 1.23 11.3 1.52 ;
                RECT 4.43 7.78 11.3 8.07 ;
                RECT 4.43 1.52 4.72 7.78 ;
                RECT 11.01 1.52 11.3 7.78 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.18 0.18 12.35 0.47 ;
                RECT 0.18 8.83 12.35 9.12 ;
                RECT 0.18 0.47 0.47 8.83 ;
                RECT 12.06 0.47 12.35 8.83 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.18 0.18 12.35 9.12 ;
        LAYER met1 ;
            RECT 1.115 2.345 10.365 6.955 ;
    END
END tg_s1
END LIBRARY

