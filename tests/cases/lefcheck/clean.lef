# a clean one-unit cell abstract for the LEF check tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO probe
    CLASS CORE ;
    ORIGIN 0 0 ;
    SIZE 4.08 BY 2.72 ;
    SYMMETRY X Y ;
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.24 0 0.24 2.72 ;
        END
    END VGND
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 3.84 0 4.32 2.72 ;
        END
    END VPWR
END probe
END LIBRARY
