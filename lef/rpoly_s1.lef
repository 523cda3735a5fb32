# rpoly_s1, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO rpoly_s1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 2.14 BY 15.95 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.895 0.895 1.245 3.055 ;
        END
    END a
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.895 12.895 1.245 15.055 ;
        END
    END b
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 2.015 0.415 ;
                RECT 0.125 15.535 2.015 15.825 ;
                RECT 0.125 0.415 0.415 15.535 ;
                RECT 1.725 0.415 2.015 15.535 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 2.015 15.825 ;
    END
END rpoly_s1
END LIBRARY

