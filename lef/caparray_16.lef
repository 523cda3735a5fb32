# caparray_16, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO caparray_16
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 40.94 BY 46.84 ;
    PIN sump
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 5.83 0 7.43 37.19 ;
        END
    END sump
    PIN sumn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met5 ;
                RECT 33.51 0 35.11 37.19 ;
        END
    END sumn
    PIN csp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.57 3 38.37 3.5 ;
        END
    END csp
    PIN cfp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.57 2 38.37 2.5 ;
        END
    END cfp
    PIN csn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.57 1 38.37 1.5 ;
        END
    END csn
    PIN cfn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.57 0 38.37 0.5 ;
        END
    END cfn
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met4 ;
                RECT 2.57 7.12 38.37 8.32 ;
                RECT 2.57 43.07 38.37 44.27 ;
                RECT 2.57 7.12 3.77 44.27 ;
                RECT 37.17 7.12 38.37 44.27 ;
        END
    END vss
    OBS
        LAYER met2 ;
            RECT 7.69 0.09 33.25 33.705 ;
        LAYER met3 ;
            RECT 0 4.55 40.94 46.84 ;
        LAYER met4 ;
            RECT 0 4.55 40.94 46.84 ;
    END
END caparray_16
END LIBRARY

