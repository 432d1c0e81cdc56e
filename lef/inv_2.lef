# inv_2 abstract, written by the switchslice crate from its layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_2
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 4.08 BY 2.72 ;
    SYMMETRY X Y ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.42 1.03 2.68 1.35 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.24 0 0.24 2.72 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 4.08 1.3 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.3 4.08 2.72 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 3.84 0 4.32 2.72 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.74 2.05 2 2.37 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 1.105 0.085 1.275 0.255 ;
            RECT 1.105 0.085 1.275 0.595 ;
            RECT 1.105 0.425 1.275 0.595 ;
            RECT 1.105 0.425 1.275 0.935 ;
            RECT 1.105 0.765 1.275 0.935 ;
            RECT 1.105 1.105 1.275 1.275 ;
            RECT 1.105 1.105 1.615 1.275 ;
            RECT 1.105 1.785 1.275 1.955 ;
            RECT 1.105 1.785 1.275 2.295 ;
            RECT 1.105 2.125 1.275 2.295 ;
            RECT 1.105 2.125 1.275 2.635 ;
            RECT 1.105 2.465 1.275 2.635 ;
            RECT 1.445 1.105 1.615 1.275 ;
            RECT 1.445 1.105 1.615 1.615 ;
            RECT 1.445 1.445 1.615 1.615 ;
            RECT 1.785 0.085 1.955 0.255 ;
            RECT 1.785 0.085 1.955 0.595 ;
            RECT 1.785 0.425 1.955 0.595 ;
            RECT 1.785 0.425 1.955 0.935 ;
            RECT 1.785 0.765 1.955 0.935 ;
            RECT 1.785 0.765 1.955 1.275 ;
            RECT 1.785 1.105 1.955 1.275 ;
            RECT 1.785 1.105 1.955 1.615 ;
            RECT 1.785 1.445 1.955 1.615 ;
            RECT 1.785 1.445 1.955 1.955 ;
            RECT 1.785 1.785 1.955 1.955 ;
            RECT 1.785 1.785 1.955 2.295 ;
            RECT 1.785 2.125 1.955 2.295 ;
            RECT 1.785 2.125 1.955 2.635 ;
            RECT 1.785 2.465 1.955 2.635 ;
            RECT 2.125 0.425 2.295 0.595 ;
            RECT 2.125 0.425 2.635 0.595 ;
            RECT 2.125 1.105 2.295 1.275 ;
            RECT 2.125 1.105 2.295 1.615 ;
            RECT 2.125 1.105 2.635 1.275 ;
            RECT 2.125 1.445 2.295 1.615 ;
            RECT 2.465 0.085 2.635 0.255 ;
            RECT 2.465 0.085 2.635 0.595 ;
            RECT 2.465 0.425 2.635 0.595 ;
            RECT 2.465 0.425 2.635 0.935 ;
            RECT 2.465 0.765 2.635 0.935 ;
            RECT 2.465 1.105 2.635 1.275 ;
            RECT 2.465 1.785 2.635 1.955 ;
            RECT 2.465 1.785 2.635 2.295 ;
            RECT 2.465 2.125 2.635 2.295 ;
            RECT 2.465 2.125 2.635 2.635 ;
            RECT 2.465 2.465 2.635 2.635 ;
        LAYER met1 ;
            RECT 0.1 0.44 0.58 0.58 ;
            RECT 0.44 0.44 0.58 0.58 ;
            RECT 0.44 0.44 0.92 0.58 ;
            RECT 0.78 0.44 0.92 0.58 ;
            RECT 0.78 0.44 1.26 0.58 ;
            RECT 1.075 0.365 1.305 0.655 ;
            RECT 1.075 1.045 1.305 1.335 ;
            RECT 1.075 1.725 1.305 2.015 ;
            RECT 1.12 0.44 1.26 0.58 ;
            RECT 1.12 0.44 1.6 0.58 ;
            RECT 1.12 1.12 1.26 1.26 ;
            RECT 1.12 1.12 1.6 1.26 ;
            RECT 1.12 1.8 1.26 1.94 ;
            RECT 1.12 1.8 1.6 1.94 ;
            RECT 1.46 0.44 1.6 0.58 ;
            RECT 1.46 0.44 1.94 0.58 ;
            RECT 1.46 1.12 1.6 1.26 ;
            RECT 1.46 1.12 1.94 1.26 ;
            RECT 1.46 1.46 1.6 1.6 ;
            RECT 1.46 1.46 1.6 1.94 ;
            RECT 1.46 1.46 1.94 1.6 ;
            RECT 1.46 1.8 1.6 1.94 ;
            RECT 1.8 0.44 1.94 0.58 ;
            RECT 1.8 0.44 2.28 0.58 ;
            RECT 1.8 1.12 1.94 1.26 ;
            RECT 1.8 1.12 2.28 1.26 ;
            RECT 1.8 1.46 1.94 1.6 ;
            RECT 1.8 1.46 2.28 1.6 ;
            RECT 2.095 0.365 2.325 0.655 ;
            RECT 2.14 0.44 2.28 0.58 ;
            RECT 2.14 1.12 2.28 1.26 ;
            RECT 2.14 1.12 2.62 1.26 ;
            RECT 2.14 1.46 2.28 1.6 ;
            RECT 2.14 1.46 2.28 1.94 ;
            RECT 2.14 1.8 2.28 1.94 ;
            RECT 2.14 1.8 2.62 1.94 ;
            RECT 2.435 1.725 2.665 2.015 ;
            RECT 2.48 1.8 2.62 1.94 ;
            RECT 2.48 1.8 2.96 1.94 ;
            RECT 2.82 1.8 2.96 1.94 ;
            RECT 2.82 1.8 3.3 1.94 ;
            RECT 3.16 1.8 3.3 1.94 ;
            RECT 3.16 1.8 3.64 1.94 ;
            RECT 3.5 1.8 3.64 1.94 ;
            RECT 3.5 1.8 3.98 1.94 ;
    END
END inv_2
END LIBRARY

