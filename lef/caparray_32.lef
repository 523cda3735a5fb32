# caparray_32, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO caparray_32
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 68.62 BY 46.84 ;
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
                RECT 61.19 0 62.79 37.19 ;
        END
    END sumn
    PIN csp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.57 3 66.05 3.5 ;
        END
    END csp
    PIN cfp
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.57 2 66.05 2.5 ;
        END
    END cfp
    PIN csn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.57 1 66.05 1.5 ;
        END
    END csn
    PIN cfn
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.57 0 66.05 0.5 ;
        END
    END cfn
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met4 ;
                RECT 2.57 7.12 66.05 8.32 ;
                RECT 2.57 43.07 66.05 44.27 ;
                RECT 2.57 7.12 3.77 44.27 ;
                RECT 64.85 7.12 66.05 44.27 ;
        END
    END vss
    OBS
        LAYER met2 ;
            RECT 7.69 0.09 60.93 33.705 ;
        LAYER met3 ;
            RECT 0 4.55 68.62 46.84 ;
        LAYER met4 ;
            RECT 0 4.55 68.62 46.84 ;
    END
END caparray_32
END LIBRARY

