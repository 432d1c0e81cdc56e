# booth_sel_1 abstract, written by the switchslice crate from its layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO booth_sel_1
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 4.08 BY 8.16 ;
    SYMMETRY X Y ;
    PIN NEG
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.76 7.49 3.02 7.81 ;
        END
    END NEG
    PIN NEGB
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.4 6.13 1.66 6.45 ;
        END
    END NEGB
    PIN ONE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.72 1.03 0.98 1.35 ;
        END
    END ONE
    PIN PP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.38 5.79 0.64 6.11 ;
        END
    END PP
    PIN TWO
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.4 1.37 1.66 1.69 ;
        END
    END TWO
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.24 0 0.24 8.16 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0 0 4.08 1.3 ;
                RECT 0 4.14 4.08 5.44 ;
                RECT 0 5.44 4.08 6.74 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0 1.3 4.08 2.72 ;
                RECT 0 2.72 4.08 4.14 ;
                RECT 0 6.74 4.08 8.16 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 3.84 0 4.32 8.16 ;
        END
    END VPWR
    PIN X0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.74 0.69 2 1.01 ;
        END
    END X0
    PIN X1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.38 0.35 0.64 0.67 ;
        END
    END X1
    PIN ZERO
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.72 4.09 0.98 4.41 ;
        END
    END ZERO
    OBS
        LAYER li1 ;
            RECT 0.425 0.425 0.595 0.595 ;
            RECT 0.425 0.425 0.595 0.935 ;
            RECT 0.425 0.765 0.595 0.935 ;
            RECT 0.425 3.485 0.595 3.655 ;
            RECT 0.425 3.485 0.595 3.995 ;
            RECT 0.425 3.485 0.935 3.655 ;
            RECT 0.425 3.825 0.595 3.995 ;
            RECT 0.425 3.825 0.595 4.335 ;
            RECT 0.425 4.165 0.595 4.335 ;
            RECT 0.425 4.165 0.595 4.675 ;
            RECT 0.425 4.505 0.595 4.675 ;
            RECT 0.425 4.505 0.595 5.015 ;
            RECT 0.425 4.845 0.595 5.015 ;
            RECT 0.425 4.845 0.595 5.355 ;
            RECT 0.425 5.185 0.595 5.355 ;
            RECT 0.425 5.865 0.595 6.035 ;
            RECT 0.425 5.865 0.595 6.375 ;
            RECT 0.425 6.205 0.595 6.375 ;
            RECT 0.425 6.205 0.595 6.715 ;
            RECT 0.425 6.545 0.595 6.715 ;
            RECT 0.425 6.545 0.595 7.055 ;
            RECT 0.425 6.885 0.595 7.055 ;
            RECT 0.425 6.885 0.595 7.395 ;
            RECT 0.425 7.225 0.595 7.395 ;
            RECT 0.425 7.225 0.595 7.735 ;
            RECT 0.425 7.565 0.595 7.735 ;
            RECT 0.425 7.565 0.595 8.075 ;
            RECT 0.425 7.905 0.595 8.075 ;
            RECT 0.765 1.105 0.935 1.275 ;
            RECT 0.765 1.105 0.935 1.615 ;
            RECT 0.765 1.445 0.935 1.615 ;
            RECT 0.765 3.485 0.935 3.655 ;
            RECT 0.765 3.485 1.275 3.655 ;
            RECT 0.765 3.825 0.935 3.995 ;
            RECT 0.765 3.825 0.935 4.335 ;
            RECT 0.765 4.165 0.935 4.335 ;
            RECT 0.765 6.545 0.935 6.715 ;
            RECT 0.765 6.545 0.935 7.055 ;
            RECT 0.765 6.885 0.935 7.055 ;
            RECT 0.765 6.885 0.935 7.395 ;
            RECT 0.765 7.225 0.935 7.395 ;
            RECT 0.765 7.225 0.935 7.735 ;
            RECT 0.765 7.565 0.935 7.735 ;
            RECT 1.105 0.425 1.275 0.595 ;
            RECT 1.105 0.425 1.275 0.935 ;
            RECT 1.105 0.765 1.275 0.935 ;
            RECT 1.105 0.765 1.275 1.275 ;
            RECT 1.105 1.105 1.275 1.275 ;
            RECT 1.105 1.105 1.275 1.615 ;
            RECT 1.105 1.445 1.275 1.615 ;
            RECT 1.105 1.445 1.275 1.955 ;
            RECT 1.105 1.785 1.275 1.955 ;
            RECT 1.105 1.785 1.615 1.955 ;
            RECT 1.105 3.485 1.275 3.655 ;
            RECT 1.105 3.485 1.615 3.655 ;
            RECT 1.105 4.505 1.275 4.675 ;
            RECT 1.105 4.505 1.275 5.015 ;
            RECT 1.105 4.845 1.275 5.015 ;
            RECT 1.105 4.845 1.275 5.355 ;
            RECT 1.105 5.185 1.275 5.355 ;
            RECT 1.105 5.865 1.275 6.035 ;
            RECT 1.105 5.865 1.275 6.375 ;
            RECT 1.105 6.205 1.275 6.375 ;
            RECT 1.105 6.205 1.275 6.715 ;
            RECT 1.105 6.545 1.275 6.715 ;
            RECT 1.105 6.545 1.275 7.055 ;
            RECT 1.105 6.885 1.275 7.055 ;
            RECT 1.105 7.225 1.275 7.395 ;
            RECT 1.105 7.225 1.275 7.735 ;
            RECT 1.105 7.565 1.275 7.735 ;
            RECT 1.105 7.565 1.275 8.075 ;
            RECT 1.105 7.905 1.275 8.075 ;
            RECT 1.105 7.905 1.615 8.075 ;
            RECT 1.445 1.105 1.615 1.275 ;
            RECT 1.445 1.105 1.615 1.615 ;
            RECT 1.445 1.445 1.615 1.615 ;
            RECT 1.445 1.785 1.615 1.955 ;
            RECT 1.445 1.785 1.955 1.955 ;
            RECT 1.445 3.485 1.615 3.655 ;
            RECT 1.445 3.485 1.955 3.655 ;
            RECT 1.445 3.825 1.615 3.995 ;
            RECT 1.445 3.825 1.615 4.335 ;
            RECT 1.445 3.825 1.955 3.995 ;
            RECT 1.445 4.165 1.615 4.335 ;
            RECT 1.445 6.205 1.615 6.375 ;
            RECT 1.445 6.205 1.615 6.715 ;
            RECT 1.445 6.545 1.615 6.715 ;
            RECT 1.445 6.545 1.955 6.715 ;
            RECT 1.445 7.905 1.615 8.075 ;
            RECT 1.445 7.905 1.955 8.075 ;
            RECT 1.785 0.425 1.955 0.595 ;
            RECT 1.785 0.425 1.955 0.935 ;
            RECT 1.785 0.765 1.955 0.935 ;
            RECT 1.785 1.445 1.955 1.615 ;
            RECT 1.785 1.445 1.955 1.955 ;
            RECT 1.785 1.445 2.295 1.615 ;
            RECT 1.785 1.785 1.955 1.955 ;
            RECT 1.785 1.785 1.955 2.295 ;
            RECT 1.785 2.125 1.955 2.295 ;
            RECT 1.785 2.125 1.955 2.635 ;
            RECT 1.785 2.465 1.955 2.635 ;
            RECT 1.785 2.465 1.955 2.975 ;
            RECT 1.785 2.805 1.955 2.975 ;
            RECT 1.785 2.805 1.955 3.315 ;
            RECT 1.785 3.145 1.955 3.315 ;
            RECT 1.785 3.145 1.955 3.655 ;
            RECT 1.785 3.485 1.955 3.655 ;
            RECT 1.785 3.485 1.955 3.995 ;
            RECT 1.785 3.825 1.955 3.995 ;
            RECT 1.785 4.505 1.955 4.675 ;
            RECT 1.785 4.505 1.955 5.015 ;
            RECT 1.785 4.505 2.295 4.675 ;
            RECT 1.785 4.845 1.955 5.015 ;
            RECT 1.785 4.845 1.955 5.355 ;
            RECT 1.785 5.185 1.955 5.355 ;
            RECT 1.785 5.185 1.955 5.695 ;
            RECT 1.785 5.525 1.955 5.695 ;
            RECT 1.785 5.525 1.955 6.035 ;
            RECT 1.785 5.865 1.955 6.035 ;
            RECT 1.785 5.865 1.955 6.375 ;
            RECT 1.785 5.865 2.295 6.035 ;
            RECT 1.785 6.205 1.955 6.375 ;
            RECT 1.785 6.545 1.955 6.715 ;
            RECT 1.785 6.545 2.295 6.715 ;
            RECT 1.785 6.885 1.955 7.055 ;
            RECT 1.785 6.885 1.955 7.395 ;
            RECT 1.785 7.225 1.955 7.395 ;
            RECT 1.785 7.225 1.955 7.735 ;
            RECT 1.785 7.565 1.955 7.735 ;
            RECT 1.785 7.905 1.955 8.075 ;
            RECT 1.785 7.905 2.295 8.075 ;
            RECT 2.125 1.445 2.295 1.615 ;
            RECT 2.125 2.465 2.295 2.635 ;
            RECT 2.125 2.465 2.295 2.975 ;
            RECT 2.125 2.465 2.635 2.635 ;
            RECT 2.125 2.805 2.295 2.975 ;
            RECT 2.125 2.805 2.295 3.315 ;
            RECT 2.125 3.145 2.295 3.315 ;
            RECT 2.125 3.145 2.295 3.655 ;
            RECT 2.125 3.485 2.295 3.655 ;
            RECT 2.125 3.485 2.295 3.995 ;
            RECT 2.125 3.825 2.295 3.995 ;
            RECT 2.125 3.825 2.295 4.335 ;
            RECT 2.125 4.165 2.295 4.335 ;
            RECT 2.125 4.165 2.295 4.675 ;
            RECT 2.125 4.165 2.635 4.335 ;
            RECT 2.125 4.505 2.295 4.675 ;
            RECT 2.125 5.865 2.295 6.035 ;
            RECT 2.125 6.545 2.295 6.715 ;
            RECT 2.125 6.545 2.295 7.055 ;
            RECT 2.125 6.885 2.295 7.055 ;
            RECT 2.125 7.565 2.295 7.735 ;
            RECT 2.125 7.565 2.635 7.735 ;
            RECT 2.125 7.905 2.295 8.075 ;
            RECT 2.125 7.905 2.635 8.075 ;
            RECT 2.465 1.445 2.635 1.615 ;
            RECT 2.465 1.445 2.635 1.955 ;
            RECT 2.465 1.785 2.635 1.955 ;
            RECT 2.465 1.785 2.635 2.295 ;
            RECT 2.465 2.125 2.635 2.295 ;
            RECT 2.465 2.125 2.635 2.635 ;
            RECT 2.465 2.465 2.635 2.635 ;
            RECT 2.465 3.485 2.635 3.655 ;
            RECT 2.465 3.485 2.635 3.995 ;
            RECT 2.465 3.825 2.635 3.995 ;
            RECT 2.465 4.165 2.635 4.335 ;
            RECT 2.465 4.165 2.975 4.335 ;
            RECT 2.465 4.505 2.635 4.675 ;
            RECT 2.465 4.505 2.635 5.015 ;
            RECT 2.465 4.845 2.635 5.015 ;
            RECT 2.465 5.525 2.635 5.695 ;
            RECT 2.465 5.525 2.635 6.035 ;
            RECT 2.465 5.865 2.635 6.035 ;
            RECT 2.465 5.865 2.635 6.375 ;
            RECT 2.465 6.205 2.635 6.375 ;
            RECT 2.465 6.205 2.635 6.715 ;
            RECT 2.465 6.545 2.635 6.715 ;
            RECT 2.465 6.545 2.635 7.055 ;
            RECT 2.465 6.885 2.635 7.055 ;
            RECT 2.465 6.885 2.635 7.395 ;
            RECT 2.465 7.225 2.635 7.395 ;
            RECT 2.465 7.225 2.635 7.735 ;
            RECT 2.465 7.565 2.635 7.735 ;
            RECT 2.465 7.905 2.635 8.075 ;
            RECT 2.465 7.905 2.975 8.075 ;
            RECT 2.805 1.105 2.975 1.275 ;
            RECT 2.805 1.105 2.975 1.615 ;
            RECT 2.805 1.445 2.975 1.615 ;
            RECT 2.805 3.825 2.975 3.995 ;
            RECT 2.805 3.825 2.975 4.335 ;
            RECT 2.805 4.165 2.975 4.335 ;
            RECT 2.805 6.545 2.975 6.715 ;
            RECT 2.805 6.545 2.975 7.055 ;
            RECT 2.805 6.885 2.975 7.055 ;
            RECT 2.805 6.885 2.975 7.395 ;
            RECT 2.805 7.225 2.975 7.395 ;
            RECT 2.805 7.225 2.975 7.735 ;
            RECT 2.805 7.565 2.975 7.735 ;
            RECT 2.805 7.905 2.975 8.075 ;
            RECT 2.805 7.905 3.315 8.075 ;
            RECT 3.145 1.445 3.315 1.615 ;
            RECT 3.145 1.445 3.315 1.955 ;
            RECT 3.145 1.445 3.655 1.615 ;
            RECT 3.145 1.785 3.315 1.955 ;
            RECT 3.145 3.485 3.315 3.655 ;
            RECT 3.145 3.485 3.315 3.995 ;
            RECT 3.145 3.825 3.315 3.995 ;
            RECT 3.145 3.825 3.315 4.335 ;
            RECT 3.145 4.165 3.315 4.335 ;
            RECT 3.145 4.165 3.315 4.675 ;
            RECT 3.145 4.505 3.315 4.675 ;
            RECT 3.145 4.505 3.315 5.015 ;
            RECT 3.145 4.845 3.315 5.015 ;
            RECT 3.145 4.845 3.315 5.355 ;
            RECT 3.145 5.185 3.315 5.355 ;
            RECT 3.145 5.185 3.315 5.695 ;
            RECT 3.145 5.525 3.315 5.695 ;
            RECT 3.145 5.525 3.315 6.035 ;
            RECT 3.145 5.865 3.315 6.035 ;
            RECT 3.145 5.865 3.315 6.375 ;
            RECT 3.145 6.205 3.315 6.375 ;
            RECT 3.145 6.205 3.315 6.715 ;
            RECT 3.145 6.545 3.315 6.715 ;
            RECT 3.145 6.885 3.315 7.055 ;
            RECT 3.145 6.885 3.315 7.395 ;
            RECT 3.145 6.885 3.655 7.055 ;
            RECT 3.145 7.225 3.315 7.395 ;
            RECT 3.145 7.225 3.315 7.735 ;
            RECT 3.145 7.565 3.315 7.735 ;
            RECT 3.145 7.905 3.315 8.075 ;
            RECT 3.145 7.905 3.655 8.075 ;
            RECT 3.485 1.445 3.655 1.615 ;
            RECT 3.485 1.445 3.995 1.615 ;
            RECT 3.485 5.865 3.655 6.035 ;
            RECT 3.485 5.865 3.655 6.375 ;
            RECT 3.485 6.205 3.655 6.375 ;
            RECT 3.485 6.205 3.655 6.715 ;
            RECT 3.485 6.545 3.655 6.715 ;
            RECT 3.485 6.545 3.655 7.055 ;
            RECT 3.485 6.885 3.655 7.055 ;
            RECT 3.485 7.565 3.655 7.735 ;
            RECT 3.485 7.565 3.655 8.075 ;
            RECT 3.485 7.905 3.655 8.075 ;
            RECT 3.825 1.445 4.165 1.615 ;
        LAYER met1 ;
            RECT 0.1 4.86 0.58 5 ;
            RECT 0.1 6.9 0.58 7.04 ;
            RECT 0.44 4.86 0.58 5 ;
            RECT 0.44 4.86 0.92 5 ;
            RECT 0.44 6.9 0.58 7.04 ;
            RECT 0.44 6.9 0.92 7.04 ;
            RECT 0.735 7.505 0.965 7.795 ;
            RECT 0.78 4.86 0.92 5 ;
            RECT 0.78 4.86 1.26 5 ;
            RECT 0.78 6.9 0.92 7.04 ;
            RECT 0.78 6.9 1.26 7.04 ;
            RECT 0.78 7.58 0.92 7.72 ;
            RECT 0.78 7.58 1.26 7.72 ;
            RECT 1.075 4.785 1.305 5.075 ;
            RECT 1.075 6.825 1.305 7.115 ;
            RECT 1.12 4.86 1.26 5 ;
            RECT 1.12 4.86 1.6 5 ;
            RECT 1.12 6.9 1.26 7.04 ;
            RECT 1.12 7.58 1.26 7.72 ;
            RECT 1.12 7.58 1.6 7.72 ;
            RECT 1.46 4.86 1.6 5 ;
            RECT 1.46 4.86 1.94 5 ;
            RECT 1.46 7.58 1.6 7.72 ;
            RECT 1.46 7.58 1.94 7.72 ;
            RECT 1.755 6.825 1.985 7.115 ;
            RECT 1.8 4.86 1.94 5 ;
            RECT 1.8 4.86 2.28 5 ;
            RECT 1.8 6.9 1.94 7.04 ;
            RECT 1.8 6.9 2.28 7.04 ;
            RECT 1.8 7.58 1.94 7.72 ;
            RECT 1.8 7.58 2.28 7.72 ;
            RECT 2.095 1.385 2.325 1.675 ;
            RECT 2.095 5.805 2.325 6.095 ;
            RECT 2.095 7.505 2.325 7.795 ;
            RECT 2.14 1.46 2.28 1.6 ;
            RECT 2.14 1.46 2.62 1.6 ;
            RECT 2.14 4.86 2.28 5 ;
            RECT 2.14 4.86 2.62 5 ;
            RECT 2.14 5.88 2.28 6.02 ;
            RECT 2.14 5.88 2.62 6.02 ;
            RECT 2.14 6.56 2.28 6.7 ;
            RECT 2.14 6.56 2.28 7.04 ;
            RECT 2.14 6.56 2.62 6.7 ;
            RECT 2.14 6.9 2.28 7.04 ;
            RECT 2.14 7.58 2.28 7.72 ;
            RECT 2.435 3.765 2.665 4.055 ;
            RECT 2.435 4.785 2.665 5.075 ;
            RECT 2.48 1.46 2.62 1.6 ;
            RECT 2.48 1.46 2.96 1.6 ;
            RECT 2.48 3.84 2.62 3.98 ;
            RECT 2.48 3.84 2.96 3.98 ;
            RECT 2.48 4.86 2.62 5 ;
            RECT 2.48 5.88 2.62 6.02 ;
            RECT 2.48 5.88 2.96 6.02 ;
            RECT 2.48 6.56 2.62 6.7 ;
            RECT 2.48 6.56 2.96 6.7 ;
            RECT 2.775 1.385 3.005 1.675 ;
            RECT 2.82 1.46 2.96 1.6 ;
            RECT 2.82 3.84 2.96 3.98 ;
            RECT 2.82 3.84 3.3 3.98 ;
            RECT 2.82 5.88 2.96 6.02 ;
            RECT 2.82 5.88 3.3 6.02 ;
            RECT 2.82 6.56 2.96 6.7 ;
            RECT 2.82 6.56 3.3 6.7 ;
            RECT 3.115 6.485 3.345 6.775 ;
            RECT 3.16 3.84 3.3 3.98 ;
            RECT 3.16 3.84 3.64 3.98 ;
            RECT 3.16 5.88 3.3 6.02 ;
            RECT 3.16 5.88 3.64 6.02 ;
            RECT 3.16 6.56 3.3 6.7 ;
            RECT 3.455 5.805 3.685 6.095 ;
            RECT 3.455 7.505 3.685 7.795 ;
            RECT 3.5 3.84 3.64 3.98 ;
            RECT 3.5 3.84 3.98 3.98 ;
            RECT 3.5 5.88 3.64 6.02 ;
            RECT 3.5 7.58 3.64 7.72 ;
            RECT 3.5 7.58 3.98 7.72 ;
    END
END booth_sel_1
END LIBRARY

