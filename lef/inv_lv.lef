# inv_lv, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO inv_lv
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.09 BY 5.065 ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.385 1.875 0.705 2.135 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met2 ;
                RECT 0.635 1.345 0.895 2.63 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.18 4.61 0.91 4.87 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.18 0.14 0.91 0.4 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.18 0.185 0.91 4.825 ;
        LAYER met1 ;
            RECT 0.195 0.14 0.895 4.87 ;
    END
END inv_lv
END LIBRARY

