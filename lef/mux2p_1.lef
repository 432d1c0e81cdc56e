# mux2p_1 abstract, written by the switchslice crate from its layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mux2p_1
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 4.08 BY 5.44 ;
    SYMMETRY X Y ;
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.74 0.35 2 0.67 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 3.1 1.03 3.36 1.35 ;
        END
    END A1
    PIN S
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.72 1.37 0.98 1.69 ;
        END
    END S
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.24 0 0.24 5.44 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 4.08 1.3 ;
                RECT 0 4.14 4.08 5.44 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.3 4.08 2.72 ;
                RECT 0 2.72 4.08 4.14 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 3.84 0 4.32 5.44 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.42 3.41 2.68 3.73 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT -0.085 0.765 0.255 0.935 ;
            RECT 0.085 0.765 0.595 0.935 ;
            RECT 0.425 0.425 0.595 0.595 ;
            RECT 0.425 0.425 0.595 0.935 ;
            RECT 0.425 0.765 0.595 0.935 ;
            RECT 0.425 4.505 0.595 4.675 ;
            RECT 0.425 4.505 0.595 5.015 ;
            RECT 0.425 4.845 0.595 5.015 ;
            RECT 0.425 4.845 0.595 5.355 ;
            RECT 0.425 5.185 0.595 5.355 ;
            RECT 0.765 1.105 0.935 1.275 ;
            RECT 0.765 1.105 0.935 1.615 ;
            RECT 0.765 1.445 0.935 1.615 ;
            RECT 0.765 3.825 0.935 3.995 ;
            RECT 0.765 3.825 0.935 4.335 ;
            RECT 0.765 3.825 1.275 3.995 ;
            RECT 0.765 4.165 0.935 4.335 ;
            RECT 1.105 0.425 1.275 0.595 ;
            RECT 1.105 0.425 1.275 0.935 ;
            RECT 1.105 0.765 1.275 0.935 ;
            RECT 1.105 1.445 1.275 1.615 ;
            RECT 1.105 1.445 1.275 1.955 ;
            RECT 1.105 1.785 1.275 1.955 ;
            RECT 1.105 1.785 1.275 2.295 ;
            RECT 1.105 2.125 1.275 2.295 ;
            RECT 1.105 2.125 1.275 2.635 ;
            RECT 1.105 2.465 1.275 2.635 ;
            RECT 1.105 2.465 1.275 2.975 ;
            RECT 1.105 2.805 1.275 2.975 ;
            RECT 1.105 2.805 1.615 2.975 ;
            RECT 1.105 3.485 1.275 3.655 ;
            RECT 1.105 3.485 1.275 3.995 ;
            RECT 1.105 3.825 1.275 3.995 ;
            RECT 1.105 4.505 1.275 4.675 ;
            RECT 1.105 4.505 1.275 5.015 ;
            RECT 1.105 4.505 1.615 4.675 ;
            RECT 1.105 4.845 1.275 5.015 ;
            RECT 1.105 4.845 1.275 5.355 ;
            RECT 1.105 5.185 1.275 5.355 ;
            RECT 1.445 0.085 1.615 0.255 ;
            RECT 1.445 0.085 1.615 0.595 ;
            RECT 1.445 0.085 1.955 0.255 ;
            RECT 1.445 0.425 1.615 0.595 ;
            RECT 1.445 0.425 1.615 0.935 ;
            RECT 1.445 0.765 1.615 0.935 ;
            RECT 1.445 0.765 1.615 1.275 ;
            RECT 1.445 1.105 1.615 1.275 ;
            RECT 1.445 1.105 1.615 1.615 ;
            RECT 1.445 1.445 1.615 1.615 ;
            RECT 1.445 1.445 1.615 1.955 ;
            RECT 1.445 1.785 1.615 1.955 ;
            RECT 1.445 1.785 1.615 2.295 ;
            RECT 1.445 2.125 1.615 2.295 ;
            RECT 1.445 2.805 1.615 2.975 ;
            RECT 1.445 2.805 1.615 3.315 ;
            RECT 1.445 3.145 1.615 3.315 ;
            RECT 1.445 3.145 1.615 3.655 ;
            RECT 1.445 3.485 1.615 3.655 ;
            RECT 1.445 3.485 1.615 3.995 ;
            RECT 1.445 3.825 1.615 3.995 ;
            RECT 1.445 3.825 1.615 4.335 ;
            RECT 1.445 4.165 1.615 4.335 ;
            RECT 1.445 4.165 1.615 4.675 ;
            RECT 1.445 4.165 1.955 4.335 ;
            RECT 1.445 4.505 1.615 4.675 ;
            RECT 1.445 4.845 1.615 5.015 ;
            RECT 1.445 4.845 1.955 5.015 ;
            RECT 1.785 0.085 1.955 0.255 ;
            RECT 1.785 0.085 2.295 0.255 ;
            RECT 1.785 0.425 1.955 0.595 ;
            RECT 1.785 0.425 1.955 0.935 ;
            RECT 1.785 0.765 1.955 0.935 ;
            RECT 1.785 1.445 1.955 1.615 ;
            RECT 1.785 1.445 1.955 1.955 ;
            RECT 1.785 1.785 1.955 1.955 ;
            RECT 1.785 1.785 1.955 2.295 ;
            RECT 1.785 2.125 1.955 2.295 ;
            RECT 1.785 2.125 1.955 2.635 ;
            RECT 1.785 2.465 1.955 2.635 ;
            RECT 1.785 2.465 1.955 2.975 ;
            RECT 1.785 2.465 2.295 2.635 ;
            RECT 1.785 2.805 1.955 2.975 ;
            RECT 1.785 2.805 1.955 3.315 ;
            RECT 1.785 3.145 1.955 3.315 ;
            RECT 1.785 3.145 1.955 3.655 ;
            RECT 1.785 3.485 1.955 3.655 ;
            RECT 1.785 3.485 1.955 3.995 ;
            RECT 1.785 3.825 1.955 3.995 ;
            RECT 1.785 4.165 1.955 4.335 ;
            RECT 1.785 4.165 2.295 4.335 ;
            RECT 1.785 4.505 1.955 4.675 ;
            RECT 1.785 4.505 1.955 5.015 ;
            RECT 1.785 4.845 1.955 5.015 ;
            RECT 2.125 0.085 2.295 0.255 ;
            RECT 2.125 0.085 2.635 0.255 ;
            RECT 2.125 1.105 2.295 1.275 ;
            RECT 2.125 1.105 2.295 1.615 ;
            RECT 2.125 1.445 2.295 1.615 ;
            RECT 2.125 1.445 2.635 1.615 ;
            RECT 2.125 2.465 2.295 2.635 ;
            RECT 2.125 2.465 2.635 2.635 ;
            RECT 2.125 3.825 2.295 3.995 ;
            RECT 2.125 3.825 2.295 4.335 ;
            RECT 2.125 4.165 2.295 4.335 ;
            RECT 2.125 4.165 2.635 4.335 ;
            RECT 2.465 0.085 2.635 0.255 ;
            RECT 2.465 0.085 2.635 0.595 ;
            RECT 2.465 0.425 2.635 0.595 ;
            RECT 2.465 0.425 2.635 0.935 ;
            RECT 2.465 0.765 2.635 0.935 ;
            RECT 2.465 1.445 2.635 1.615 ;
            RECT 2.465 1.445 2.635 1.955 ;
            RECT 2.465 1.785 2.635 1.955 ;
            RECT 2.465 1.785 2.635 2.295 ;
            RECT 2.465 2.125 2.635 2.295 ;
            RECT 2.465 2.465 2.635 2.635 ;
            RECT 2.465 2.465 2.975 2.635 ;
            RECT 2.465 2.805 2.635 2.975 ;
            RECT 2.465 2.805 2.635 3.315 ;
            RECT 2.465 3.145 2.635 3.315 ;
            RECT 2.465 3.145 2.635 3.655 ;
            RECT 2.465 3.485 2.635 3.655 ;
            RECT 2.465 4.165 2.635 4.335 ;
            RECT 2.465 4.165 2.975 4.335 ;
            RECT 2.465 4.505 2.635 4.675 ;
            RECT 2.465 4.505 2.635 5.015 ;
            RECT 2.465 4.845 2.635 5.015 ;
            RECT 2.805 1.105 2.975 1.275 ;
            RECT 2.805 1.105 2.975 1.615 ;
            RECT 2.805 1.445 2.975 1.615 ;
            RECT 2.805 1.445 2.975 1.955 ;
            RECT 2.805 1.785 2.975 1.955 ;
            RECT 2.805 2.465 2.975 2.635 ;
            RECT 2.805 2.465 3.315 2.635 ;
            RECT 2.805 3.825 2.975 3.995 ;
            RECT 2.805 3.825 2.975 4.335 ;
            RECT 2.805 4.165 2.975 4.335 ;
            RECT 3.145 0.425 3.315 0.595 ;
            RECT 3.145 0.425 3.315 0.935 ;
            RECT 3.145 0.765 3.315 0.935 ;
            RECT 3.145 0.765 3.315 1.275 ;
            RECT 3.145 1.105 3.315 1.275 ;
            RECT 3.145 1.445 3.315 1.615 ;
            RECT 3.145 1.445 3.315 1.955 ;
            RECT 3.145 1.445 3.655 1.615 ;
            RECT 3.145 1.785 3.315 1.955 ;
            RECT 3.145 1.785 3.315 2.295 ;
            RECT 3.145 2.125 3.315 2.295 ;
            RECT 3.145 2.125 3.315 2.635 ;
            RECT 3.145 2.465 3.315 2.635 ;
            RECT 3.145 2.465 3.315 2.975 ;
            RECT 3.145 2.805 3.315 2.975 ;
            RECT 3.145 2.805 3.315 3.315 ;
            RECT 3.145 3.145 3.315 3.315 ;
            RECT 3.145 3.145 3.315 3.655 ;
            RECT 3.145 3.485 3.315 3.655 ;
            RECT 3.485 1.445 3.655 1.615 ;
            RECT 3.485 1.445 3.995 1.615 ;
            RECT 3.825 1.445 4.165 1.615 ;
        LAYER met1 ;
            RECT 0.1 4.86 0.58 5 ;
            RECT 0.395 4.785 0.625 5.075 ;
            RECT 0.44 4.86 0.58 5 ;
            RECT 0.44 4.86 0.92 5 ;
            RECT 0.78 1.46 1.26 1.6 ;
            RECT 0.78 4.86 0.92 5 ;
            RECT 0.78 4.86 1.26 5 ;
            RECT 1.075 0.705 1.305 0.995 ;
            RECT 1.075 3.425 1.305 3.715 ;
            RECT 1.12 0.78 1.26 0.92 ;
            RECT 1.12 0.78 1.6 0.92 ;
            RECT 1.12 1.46 1.26 1.6 ;
            RECT 1.12 1.46 1.6 1.6 ;
            RECT 1.12 2.14 1.26 2.28 ;
            RECT 1.12 2.14 1.26 2.62 ;
            RECT 1.12 2.14 1.6 2.28 ;
            RECT 1.12 2.48 1.26 2.62 ;
            RECT 1.12 2.48 1.26 2.96 ;
            RECT 1.12 2.82 1.26 2.96 ;
            RECT 1.12 2.82 1.26 3.3 ;
            RECT 1.12 3.16 1.26 3.3 ;
            RECT 1.12 3.16 1.26 3.64 ;
            RECT 1.12 3.5 1.26 3.64 ;
            RECT 1.12 4.86 1.26 5 ;
            RECT 1.12 4.86 1.6 5 ;
            RECT 1.415 2.065 1.645 2.355 ;
            RECT 1.415 4.785 1.645 5.075 ;
            RECT 1.46 0.78 1.6 0.92 ;
            RECT 1.46 0.78 1.6 1.26 ;
            RECT 1.46 1.12 1.6 1.26 ;
            RECT 1.46 1.12 1.94 1.26 ;
            RECT 1.46 1.46 1.6 1.6 ;
            RECT 1.46 1.46 1.94 1.6 ;
            RECT 1.46 2.14 1.6 2.28 ;
            RECT 1.46 4.86 1.6 5 ;
            RECT 1.8 1.12 1.94 1.26 ;
            RECT 1.8 1.12 2.28 1.26 ;
            RECT 1.8 1.46 1.94 1.6 ;
            RECT 1.8 1.46 1.94 1.94 ;
            RECT 1.8 1.8 1.94 1.94 ;
            RECT 1.8 1.8 2.28 1.94 ;
            RECT 2.095 1.045 2.325 1.335 ;
            RECT 2.14 1.12 2.28 1.26 ;
            RECT 2.14 1.8 2.28 1.94 ;
            RECT 2.14 1.8 2.62 1.94 ;
            RECT 2.435 4.445 2.665 4.735 ;
            RECT 2.48 1.8 2.62 1.94 ;
            RECT 2.48 1.8 2.96 1.94 ;
            RECT 2.48 3.5 2.62 3.98 ;
            RECT 2.48 3.84 2.62 3.98 ;
            RECT 2.48 3.84 2.62 4.32 ;
            RECT 2.48 4.18 2.62 4.32 ;
            RECT 2.48 4.18 2.62 4.66 ;
            RECT 2.48 4.52 2.62 4.66 ;
            RECT 2.775 1.725 3.005 2.015 ;
            RECT 2.82 1.8 2.96 1.94 ;
    END
END mux2p_1
END LIBRARY

