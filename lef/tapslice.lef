# tapslice abstract, written by the switchslice crate from its layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tapslice
    CLASS CORE WELLTAP ;
    ORIGIN 0 0 ;
    SIZE 1.36 BY 2.72 ;
    SYMMETRY X Y ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.24 0 0.24 2.72 ;
                RECT 1.12 0 1.6 2.72 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.44 0 0.92 2.72 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT -0.085 0.765 1.445 0.935 ;
            RECT 0.255 2.125 1.105 2.295 ;
    END
END tapslice
END LIBRARY

