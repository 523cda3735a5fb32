# rpoly_s1, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO rpoly_s1
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 15.95 BY 2.14 ;
    PIN a
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.895 0.895 3.055 1.245 ;
        END
    END a
    PIN b
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 12.895 0.895 15.055 1.245 ;
        END
    END b
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 0.415 2.015 ;
                RECT 15.535 0.125 15.825 2.015 ;
                RECT 0.415 0.125 15.535 0.415 ;
                RECT 0.415 1.725 15.535 2.015 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 15.825 2.015 ;
    END
END rpoly_s1
END LIBRARY

