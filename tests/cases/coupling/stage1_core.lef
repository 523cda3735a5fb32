# stage1_core, a case for the coupling tests
VERSION 5.8 ;
MACRO stage1_core
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 20 BY 8 ;
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met2 ;
                RECT 0 0 20 0.4 ;
        END
    END vss
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met2 ;
                RECT 0 0.8 20 1.2 ;
        END
    END vddh
    PIN vrefn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 1.6 20 2 ;
        END
    END vrefn
    PIN vrefp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 2.4 20 2.8 ;
        END
    END vrefp
    PIN vcm
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0 3.2 9.6 3.6 ;
        END
    END vcm
    PIN voutp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 10.4 3.2 20 3.6 ;
        END
    END voutp
    PIN top_p_g
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2 6 4 6.26 ;
        END
    END top_p_g
    OBS
            LAYER met1 ;
                RECT 0 6 20 8 ;
    END
END stage1_core
END LIBRARY
