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
                RECT 2.76 6.81 3.02 7.13 ;
        END
    END NEG
    PIN ONE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.72 0.69 0.98 1.01 ;
        END
    END ONE
    PIN PP
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.42 1.37 2.68 1.69 ;
        END
    END PP
    PIN TWO
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.4 3.75 1.66 4.07 ;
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
                RECT 0.72 4.09 0.98 4.41 ;
        END
    END X0
    PIN X1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 1.4 0.69 1.66 1.01 ;
        END
    END X1
    OBS
        LAYER li1 ;
            RECT -0.085 0.765 0.255 0.935 ;
            RECT 0.085 0.765 0.595 0.935 ;
            RECT 0.425 0.085 0.595 0.255 ;
            RECT 0.425 0.085 0.595 0.595 ;
            RECT 0.425 0.085 0.935 0.255 ;
            RECT 0.425 0.425 0.595 0.595 ;
            RECT 0.425 0.425 0.595 0.935 ;
            RECT 0.425 0.765 0.595 0.935 ;
            RECT 0.425 1.785 0.595 1.955 ;
            RECT 0.425 1.785 0.595 2.295 ;
            RECT 0.425 2.125 0.595 2.295 ;
            RECT 0.425 2.125 0.595 2.635 ;
            RECT 0.425 2.465 0.595 2.635 ;
            RECT 0.425 2.805 0.595 2.975 ;
            RECT 0.425 2.805 0.595 3.315 ;
            RECT 0.425 2.805 0.935 2.975 ;
            RECT 0.425 3.145 0.595 3.315 ;
            RECT 0.425 3.145 0.595 3.655 ;
            RECT 0.425 3.485 0.595 3.655 ;
            RECT 0.425 3.485 0.935 3.655 ;
            RECT 0.425 4.505 0.595 4.675 ;
            RECT 0.425 4.505 0.595 5.015 ;
            RECT 0.425 4.845 0.595 5.015 ;
            RECT 0.425 4.845 0.595 5.355 ;
            RECT 0.425 5.185 0.595 5.355 ;
            RECT 0.425 5.185 0.935 5.355 ;
            RECT 0.425 5.865 0.595 6.035 ;
            RECT 0.425 5.865 0.595 6.375 ;
            RECT 0.425 6.205 0.595 6.375 ;
            RECT 0.425 6.885 0.595 7.055 ;
            RECT 0.425 6.885 0.595 7.395 ;
            RECT 0.425 7.225 0.595 7.395 ;
            RECT 0.425 7.225 0.595 7.735 ;
            RECT 0.425 7.565 0.595 7.735 ;
            RECT 0.425 7.565 0.935 7.735 ;
            RECT 0.765 0.085 0.935 0.255 ;
            RECT 0.765 0.085 1.275 0.255 ;
            RECT 0.765 0.765 0.935 0.935 ;
            RECT 0.765 0.765 0.935 1.275 ;
            RECT 0.765 1.105 0.935 1.275 ;
            RECT 0.765 1.105 0.935 1.615 ;
            RECT 0.765 1.445 0.935 1.615 ;
            RECT 0.765 2.465 0.935 2.635 ;
            RECT 0.765 2.465 0.935 2.975 ;
            RECT 0.765 2.465 1.275 2.635 ;
            RECT 0.765 2.805 0.935 2.975 ;
            RECT 0.765 3.485 0.935 3.655 ;
            RECT 0.765 3.825 0.935 3.995 ;
            RECT 0.765 3.825 0.935 4.335 ;
            RECT 0.765 4.165 0.935 4.335 ;
            RECT 0.765 5.185 0.935 5.355 ;
            RECT 0.765 5.185 1.275 5.355 ;
            RECT 0.765 6.545 0.935 6.715 ;
            RECT 0.765 6.545 0.935 7.055 ;
            RECT 0.765 6.885 0.935 7.055 ;
            RECT 0.765 6.885 0.935 7.395 ;
            RECT 0.765 7.225 0.935 7.395 ;
            RECT 0.765 7.565 0.935 7.735 ;
            RECT 0.765 7.565 0.935 8.075 ;
            RECT 0.765 7.905 0.935 8.075 ;
            RECT 0.765 7.905 1.275 8.075 ;
            RECT 1.105 0.085 1.275 0.255 ;
            RECT 1.105 0.085 1.615 0.255 ;
            RECT 1.105 0.425 1.275 0.595 ;
            RECT 1.105 0.425 1.275 0.935 ;
            RECT 1.105 0.765 1.275 0.935 ;
            RECT 1.105 1.785 1.275 1.955 ;
            RECT 1.105 1.785 1.275 2.295 ;
            RECT 1.105 2.125 1.275 2.295 ;
            RECT 1.105 2.125 1.275 2.635 ;
            RECT 1.105 2.465 1.275 2.635 ;
            RECT 1.105 2.805 1.275 2.975 ;
            RECT 1.105 2.805 1.275 3.315 ;
            RECT 1.105 3.145 1.275 3.315 ;
            RECT 1.105 3.145 1.275 3.655 ;
            RECT 1.105 3.145 1.615 3.315 ;
            RECT 1.105 3.485 1.275 3.655 ;
            RECT 1.105 4.505 1.275 4.675 ;
            RECT 1.105 4.505 1.275 5.015 ;
            RECT 1.105 4.845 1.275 5.015 ;
            RECT 1.105 5.185 1.275 5.355 ;
            RECT 1.105 5.185 1.615 5.355 ;
            RECT 1.105 5.865 1.275 6.035 ;
            RECT 1.105 5.865 1.275 6.375 ;
            RECT 1.105 6.205 1.275 6.375 ;
            RECT 1.105 6.545 1.275 6.715 ;
            RECT 1.105 6.545 1.275 7.055 ;
            RECT 1.105 6.885 1.275 7.055 ;
            RECT 1.105 6.885 1.275 7.395 ;
            RECT 1.105 7.225 1.275 7.395 ;
            RECT 1.105 7.225 1.275 7.735 ;
            RECT 1.105 7.565 1.275 7.735 ;
            RECT 1.105 7.905 1.275 8.075 ;
            RECT 1.105 7.905 1.615 8.075 ;
            RECT 1.445 0.085 1.615 0.255 ;
            RECT 1.445 0.085 1.955 0.255 ;
            RECT 1.445 0.765 1.615 0.935 ;
            RECT 1.445 0.765 1.615 1.275 ;
            RECT 1.445 1.105 1.615 1.275 ;
            RECT 1.445 1.105 1.615 1.615 ;
            RECT 1.445 1.445 1.615 1.615 ;
            RECT 1.445 3.145 1.615 3.315 ;
            RECT 1.445 3.825 1.615 3.995 ;
            RECT 1.445 3.825 1.615 4.335 ;
            RECT 1.445 4.165 1.615 4.335 ;
            RECT 1.445 5.185 1.615 5.355 ;
            RECT 1.445 5.185 1.955 5.355 ;
            RECT 1.445 5.525 1.615 5.695 ;
            RECT 1.445 5.525 1.615 6.035 ;
            RECT 1.445 5.525 1.955 5.695 ;
            RECT 1.445 5.865 1.615 6.035 ;
            RECT 1.445 5.865 1.615 6.375 ;
            RECT 1.445 6.205 1.615 6.375 ;
            RECT 1.445 6.205 1.615 6.715 ;
            RECT 1.445 6.545 1.615 6.715 ;
            RECT 1.445 6.545 1.615 7.055 ;
            RECT 1.445 6.885 1.615 7.055 ;
            RECT 1.445 6.885 1.615 7.395 ;
            RECT 1.445 7.225 1.615 7.395 ;
            RECT 1.445 7.225 1.615 7.735 ;
            RECT 1.445 7.565 1.615 7.735 ;
            RECT 1.445 7.565 1.615 8.075 ;
            RECT 1.445 7.905 1.615 8.075 ;
            RECT 1.785 0.085 1.955 0.255 ;
            RECT 1.785 0.085 2.295 0.255 ;
            RECT 1.785 0.425 1.955 0.595 ;
            RECT 1.785 0.425 1.955 0.935 ;
            RECT 1.785 0.765 1.955 0.935 ;
            RECT 1.785 0.765 1.955 1.275 ;
            RECT 1.785 1.105 1.955 1.275 ;
            RECT 1.785 1.105 2.295 1.275 ;
            RECT 1.785 1.785 1.955 1.955 ;
            RECT 1.785 1.785 1.955 2.295 ;
            RECT 1.785 2.125 1.955 2.295 ;
            RECT 1.785 2.125 1.955 2.635 ;
            RECT 1.785 2.465 1.955 2.635 ;
            RECT 1.785 2.805 1.955 2.975 ;
            RECT 1.785 2.805 1.955 3.315 ;
            RECT 1.785 3.145 1.955 3.315 ;
            RECT 1.785 3.145 1.955 3.655 ;
            RECT 1.785 3.485 1.955 3.655 ;
            RECT 1.785 3.485 2.295 3.655 ;
            RECT 1.785 4.505 1.955 4.675 ;
            RECT 1.785 4.505 1.955 5.015 ;
            RECT 1.785 4.845 1.955 5.015 ;
            RECT 1.785 4.845 2.295 5.015 ;
            RECT 1.785 5.185 1.955 5.355 ;
            RECT 1.785 5.185 2.295 5.355 ;
            RECT 1.785 5.525 1.955 5.695 ;
            RECT 1.785 5.525 2.295 5.695 ;
            RECT 1.785 5.865 1.955 6.035 ;
            RECT 1.785 5.865 1.955 6.375 ;
            RECT 1.785 6.205 1.955 6.375 ;
            RECT 1.785 6.205 1.955 6.715 ;
            RECT 1.785 6.545 1.955 6.715 ;
            RECT 1.785 6.885 1.955 7.055 ;
            RECT 1.785 6.885 1.955 7.395 ;
            RECT 1.785 7.225 1.955 7.395 ;
            RECT 1.785 7.225 1.955 7.735 ;
            RECT 1.785 7.565 1.955 7.735 ;
            RECT 2.125 0.085 2.295 0.255 ;
            RECT 2.125 0.085 2.635 0.255 ;
            RECT 2.125 1.105 2.295 1.275 ;
            RECT 2.125 1.105 2.295 1.615 ;
            RECT 2.125 1.445 2.295 1.615 ;
            RECT 2.125 1.445 2.295 1.955 ;
            RECT 2.125 1.785 2.295 1.955 ;
            RECT 2.125 1.785 2.295 2.295 ;
            RECT 2.125 2.125 2.295 2.295 ;
            RECT 2.125 2.125 2.295 2.635 ;
            RECT 2.125 2.465 2.295 2.635 ;
            RECT 2.125 2.465 2.295 2.975 ;
            RECT 2.125 2.805 2.295 2.975 ;
            RECT 2.125 2.805 2.295 3.315 ;
            RECT 2.125 3.145 2.295 3.315 ;
            RECT 2.125 3.145 2.635 3.315 ;
            RECT 2.125 3.485 2.295 3.655 ;
            RECT 2.125 3.485 2.295 3.995 ;
            RECT 2.125 3.825 2.295 3.995 ;
            RECT 2.125 3.825 2.295 4.335 ;
            RECT 2.125 4.165 2.295 4.335 ;
            RECT 2.125 4.845 2.295 5.015 ;
            RECT 2.125 5.185 2.295 5.355 ;
            RECT 2.125 5.185 2.295 5.695 ;
            RECT 2.125 5.185 2.635 5.355 ;
            RECT 2.125 5.525 2.295 5.695 ;
            RECT 2.125 5.525 2.635 5.695 ;
            RECT 2.125 5.865 2.295 6.035 ;
            RECT 2.125 5.865 2.295 6.375 ;
            RECT 2.125 6.205 2.295 6.375 ;
            RECT 2.125 6.205 2.295 6.715 ;
            RECT 2.125 6.545 2.295 6.715 ;
            RECT 2.125 6.545 2.295 7.055 ;
            RECT 2.125 6.885 2.295 7.055 ;
            RECT 2.125 6.885 2.635 7.055 ;
            RECT 2.465 0.085 2.635 0.255 ;
            RECT 2.465 0.085 2.975 0.255 ;
            RECT 2.465 0.425 2.635 0.595 ;
            RECT 2.465 0.425 2.635 0.935 ;
            RECT 2.465 0.765 2.635 0.935 ;
            RECT 2.465 0.765 2.635 1.275 ;
            RECT 2.465 1.105 2.635 1.275 ;
            RECT 2.465 1.105 2.635 1.615 ;
            RECT 2.465 1.445 2.635 1.615 ;
            RECT 2.465 1.445 2.635 1.955 ;
            RECT 2.465 1.785 2.635 1.955 ;
            RECT 2.465 1.785 2.635 2.295 ;
            RECT 2.465 2.125 2.635 2.295 ;
            RECT 2.465 2.125 2.635 2.635 ;
            RECT 2.465 2.465 2.635 2.635 ;
            RECT 2.465 3.145 2.635 3.315 ;
            RECT 2.465 3.145 2.635 3.655 ;
            RECT 2.465 3.485 2.635 3.655 ;
            RECT 2.465 3.485 2.635 3.995 ;
            RECT 2.465 3.825 2.635 3.995 ;
            RECT 2.465 3.825 2.635 4.335 ;
            RECT 2.465 4.165 2.635 4.335 ;
            RECT 2.465 4.165 2.635 4.675 ;
            RECT 2.465 4.505 2.635 4.675 ;
            RECT 2.465 4.505 2.635 5.015 ;
            RECT 2.465 4.845 2.635 5.015 ;
            RECT 2.465 4.845 2.635 5.355 ;
            RECT 2.465 5.185 2.635 5.355 ;
            RECT 2.465 5.525 2.635 5.695 ;
            RECT 2.465 5.525 2.635 6.035 ;
            RECT 2.465 5.865 2.635 6.035 ;
            RECT 2.465 5.865 2.635 6.375 ;
            RECT 2.465 6.205 2.635 6.375 ;
            RECT 2.465 6.885 2.635 7.055 ;
            RECT 2.465 6.885 2.635 7.395 ;
            RECT 2.465 7.225 2.635 7.395 ;
            RECT 2.465 7.225 2.635 7.735 ;
            RECT 2.465 7.565 2.635 7.735 ;
            RECT 2.465 7.565 2.635 8.075 ;
            RECT 2.465 7.905 2.635 8.075 ;
            RECT 2.805 0.085 2.975 0.255 ;
            RECT 2.805 0.085 2.975 0.595 ;
            RECT 2.805 0.425 2.975 0.595 ;
            RECT 2.805 0.425 3.315 0.595 ;
            RECT 2.805 1.105 2.975 1.275 ;
            RECT 2.805 1.105 2.975 1.615 ;
            RECT 2.805 1.445 2.975 1.615 ;
            RECT 2.805 1.445 2.975 1.955 ;
            RECT 2.805 1.785 2.975 1.955 ;
            RECT 2.805 1.785 2.975 2.295 ;
            RECT 2.805 2.125 2.975 2.295 ;
            RECT 2.805 2.125 2.975 2.635 ;
            RECT 2.805 2.465 2.975 2.635 ;
            RECT 2.805 2.465 2.975 2.975 ;
            RECT 2.805 2.805 2.975 2.975 ;
            RECT 2.805 2.805 2.975 3.315 ;
            RECT 2.805 3.145 2.975 3.315 ;
            RECT 2.805 3.145 2.975 3.655 ;
            RECT 2.805 3.485 2.975 3.655 ;
            RECT 2.805 3.485 2.975 3.995 ;
            RECT 2.805 3.825 2.975 3.995 ;
            RECT 2.805 3.825 2.975 4.335 ;
            RECT 2.805 4.165 2.975 4.335 ;
            RECT 2.805 4.165 2.975 4.675 ;
            RECT 2.805 4.505 2.975 4.675 ;
            RECT 2.805 4.505 2.975 5.015 ;
            RECT 2.805 4.845 2.975 5.015 ;
            RECT 2.805 4.845 2.975 5.355 ;
            RECT 2.805 5.185 2.975 5.355 ;
            RECT 2.805 5.185 2.975 5.695 ;
            RECT 2.805 5.525 2.975 5.695 ;
            RECT 2.805 5.525 2.975 6.035 ;
            RECT 2.805 5.865 2.975 6.035 ;
            RECT 2.805 5.865 2.975 6.375 ;
            RECT 2.805 6.205 2.975 6.375 ;
            RECT 2.805 6.545 2.975 6.715 ;
            RECT 2.805 6.545 2.975 7.055 ;
            RECT 2.805 6.885 2.975 7.055 ;
            RECT 3.145 0.425 3.315 0.595 ;
            RECT 3.145 0.425 3.315 0.935 ;
            RECT 3.145 0.765 3.315 0.935 ;
            RECT 3.145 1.785 3.315 1.955 ;
            RECT 3.145 1.785 3.315 2.295 ;
            RECT 3.145 2.125 3.315 2.295 ;
            RECT 3.145 2.125 3.315 2.635 ;
            RECT 3.145 2.465 3.315 2.635 ;
            RECT 3.145 7.225 3.315 7.395 ;
            RECT 3.145 7.225 3.315 7.735 ;
            RECT 3.145 7.565 3.315 7.735 ;
            RECT 3.145 7.565 3.315 8.075 ;
            RECT 3.145 7.565 3.655 7.735 ;
            RECT 3.145 7.905 3.315 8.075 ;
            RECT 3.485 7.565 3.655 7.735 ;
            RECT 3.485 7.565 3.995 7.735 ;
            RECT 3.825 7.565 4.165 7.735 ;
        LAYER met1 ;
            RECT 0.1 4.86 0.58 5 ;
            RECT 0.1 6.22 0.58 6.36 ;
            RECT 0.395 2.065 0.625 2.355 ;
            RECT 0.395 6.145 0.625 6.435 ;
            RECT 0.44 2.14 0.58 2.28 ;
            RECT 0.44 2.14 0.92 2.28 ;
            RECT 0.44 4.86 0.58 5 ;
            RECT 0.44 4.86 0.92 5 ;
            RECT 0.44 6.22 0.58 6.36 ;
            RECT 0.735 3.425 0.965 3.715 ;
            RECT 0.735 7.165 0.965 7.455 ;
            RECT 0.78 2.14 0.92 2.28 ;
            RECT 0.78 2.14 1.26 2.28 ;
            RECT 0.78 3.5 0.92 3.64 ;
            RECT 0.78 3.5 1.26 3.64 ;
            RECT 0.78 4.86 0.92 5 ;
            RECT 0.78 4.86 1.26 5 ;
            RECT 0.78 7.24 0.92 7.38 ;
            RECT 0.78 7.24 1.26 7.38 ;
            RECT 1.075 5.805 1.305 6.095 ;
            RECT 1.075 6.485 1.305 6.775 ;
            RECT 1.12 2.14 1.26 2.28 ;
            RECT 1.12 2.14 1.6 2.28 ;
            RECT 1.12 3.5 1.26 3.64 ;
            RECT 1.12 3.5 1.26 3.98 ;
            RECT 1.12 3.84 1.26 3.98 ;
            RECT 1.12 3.84 1.26 4.32 ;
            RECT 1.12 4.18 1.26 4.32 ;
            RECT 1.12 4.18 1.26 4.66 ;
            RECT 1.12 4.52 1.26 4.66 ;
            RECT 1.12 4.52 1.6 4.66 ;
            RECT 1.12 4.86 1.26 5 ;
            RECT 1.12 4.86 1.6 5 ;
            RECT 1.12 5.88 1.26 6.02 ;
            RECT 1.12 5.88 1.6 6.02 ;
            RECT 1.12 6.56 1.26 6.7 ;
            RECT 1.12 6.56 1.6 6.7 ;
            RECT 1.12 7.24 1.26 7.38 ;
            RECT 1.12 7.24 1.6 7.38 ;
            RECT 1.415 3.085 1.645 3.375 ;
            RECT 1.46 2.14 1.6 2.28 ;
            RECT 1.46 2.14 1.94 2.28 ;
            RECT 1.46 3.16 1.6 3.3 ;
            RECT 1.46 3.16 1.94 3.3 ;
            RECT 1.46 4.52 1.6 4.66 ;
            RECT 1.46 4.52 1.94 4.66 ;
            RECT 1.46 4.86 1.6 5 ;
            RECT 1.46 4.86 1.94 5 ;
            RECT 1.46 5.88 1.6 6.02 ;
            RECT 1.46 5.88 1.94 6.02 ;
            RECT 1.46 6.56 1.6 6.7 ;
            RECT 1.46 6.56 1.94 6.7 ;
            RECT 1.46 7.24 1.6 7.38 ;
            RECT 1.46 7.24 1.94 7.38 ;
            RECT 1.755 2.065 1.985 2.355 ;
            RECT 1.755 6.485 1.985 6.775 ;
            RECT 1.755 7.165 1.985 7.455 ;
            RECT 1.8 2.14 1.94 2.28 ;
            RECT 1.8 2.14 2.28 2.28 ;
            RECT 1.8 3.16 1.94 3.3 ;
            RECT 1.8 3.16 2.28 3.3 ;
            RECT 1.8 4.18 1.94 4.32 ;
            RECT 1.8 4.18 1.94 4.66 ;
            RECT 1.8 4.18 2.28 4.32 ;
            RECT 1.8 4.52 1.94 4.66 ;
            RECT 1.8 4.86 1.94 5 ;
            RECT 1.8 4.86 2.28 5 ;
            RECT 1.8 5.88 1.94 6.02 ;
            RECT 1.8 5.88 2.28 6.02 ;
            RECT 1.8 6.56 1.94 6.7 ;
            RECT 1.8 6.56 2.28 6.7 ;
            RECT 1.8 7.24 1.94 7.38 ;
            RECT 1.8 7.24 2.28 7.38 ;
            RECT 2.095 3.085 2.325 3.375 ;
            RECT 2.095 4.105 2.325 4.395 ;
            RECT 2.095 4.785 2.325 5.075 ;
            RECT 2.095 5.805 2.325 6.095 ;
            RECT 2.14 2.14 2.28 2.28 ;
            RECT 2.14 2.14 2.62 2.28 ;
            RECT 2.14 3.16 2.28 3.3 ;
            RECT 2.14 4.18 2.28 4.32 ;
            RECT 2.14 4.86 2.28 5 ;
            RECT 2.14 5.88 2.28 6.02 ;
            RECT 2.14 6.56 2.28 6.7 ;
            RECT 2.14 6.56 2.62 6.7 ;
            RECT 2.14 7.24 2.28 7.38 ;
            RECT 2.14 7.24 2.62 7.38 ;
            RECT 2.48 2.14 2.62 2.28 ;
            RECT 2.48 2.14 2.96 2.28 ;
            RECT 2.48 6.22 2.62 6.36 ;
            RECT 2.48 6.22 2.62 6.7 ;
            RECT 2.48 6.22 2.96 6.36 ;
            RECT 2.48 6.56 2.62 6.7 ;
            RECT 2.48 6.9 2.62 7.04 ;
            RECT 2.48 6.9 2.62 7.38 ;
            RECT 2.48 6.9 2.96 7.04 ;
            RECT 2.48 7.24 2.62 7.38 ;
            RECT 2.775 6.145 3.005 6.435 ;
            RECT 2.82 2.14 2.96 2.28 ;
            RECT 2.82 2.14 3.3 2.28 ;
            RECT 2.82 6.22 2.96 6.36 ;
            RECT 3.115 2.065 3.345 2.355 ;
            RECT 3.16 2.14 3.3 2.28 ;
            RECT 3.16 2.14 3.64 2.28 ;
            RECT 3.5 2.14 3.64 2.28 ;
            RECT 3.5 2.14 3.98 2.28 ;
    END
END booth_sel_1
END LIBRARY

