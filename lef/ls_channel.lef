# ls_channel, written by plaxel build from stages.toml
VERSION 5.8 ;
MACRO ls_channel
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 19.12 BY 12.265 ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 7.385 3.155 16.845 3.485 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 11.825 8.255 13.775 8.585 ;
        END
    END out
    PIN outb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER met3 ;
                RECT 2.055 8.255 4.005 8.585 ;
        END
    END outb
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 17.165 5.925 17.895 6.185 ;
        END
    END vdd
    PIN vddh
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 1.175 5.75 14.655 6.04 ;
                RECT 1.175 10.8 14.655 11.09 ;
                RECT 1.175 6.04 1.465 10.8 ;
                RECT 14.365 6.04 14.655 10.8 ;
        END
    END vddh
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.125 0.125 18.995 0.415 ;
                RECT 0.125 11.85 18.995 12.14 ;
                RECT 0.125 0.415 0.415 11.85 ;
                RECT 18.705 0.415 18.995 11.85 ;
        END
    END vss
    OBS
        LAYER li1 ;
            RECT 0.125 0.125 18.995 12.14 ;
        LAYER met1 ;
            RECT 2.11 0.27 17.895 10.945 ;
        LAYER met2 ;
            RECT 2.055 1.61 17.93 8.605 ;
        LAYER met3 ;
            RECT 2.845 3.785 17.93 6.005 ;
    END
END ls_channel
END LIBRARY

