# fa_1 abstract, written by the switchslice crate from its layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fa_1
    CLASS CORE  ;
    ORIGIN 0 0 ;
    SIZE 4.08 BY 10.88 ;
    SYMMETRY X Y ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 3.1 4.09 3.36 4.41 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.42 4.43 2.68 4.75 ;
        END
    END B
    PIN CI
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 0.72 9.87 0.98 10.19 ;
        END
    END CI
    PIN CO
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 3.44 0.69 3.7 1.01 ;
        END
    END CO
    PIN S
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER met1 ;
                RECT 2.42 9.19 2.68 9.51 ;
        END
    END S
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT -0.24 0 0.24 10.88 ;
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
                RECT 0 9.58 4.08 10.88 ;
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
                RECT 0 8.16 4.08 9.58 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 3.84 0 4.32 10.88 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT -0.085 0.085 0.255 0.255 ;
            RECT -0.085 0.425 0.255 0.595 ;
            RECT -0.085 0.765 0.255 0.935 ;
            RECT -0.085 5.525 0.255 5.695 ;
            RECT -0.085 5.865 0.255 6.035 ;
            RECT -0.085 6.205 0.255 6.375 ;
            RECT -0.085 9.945 0.255 10.115 ;
            RECT -0.085 10.285 0.255 10.455 ;
            RECT -0.085 10.625 0.255 10.795 ;
            RECT 0.085 0.085 0.255 0.595 ;
            RECT 0.085 0.085 0.595 0.255 ;
            RECT 0.085 0.425 0.255 0.935 ;
            RECT 0.085 5.525 0.255 6.035 ;
            RECT 0.085 5.525 0.595 5.695 ;
            RECT 0.085 5.865 0.255 6.375 ;
            RECT 0.085 9.945 0.255 10.455 ;
            RECT 0.085 10.285 0.255 10.795 ;
            RECT 0.085 10.625 0.595 10.795 ;
            RECT 0.425 0.085 0.595 0.255 ;
            RECT 0.425 0.085 0.935 0.255 ;
            RECT 0.425 0.425 0.595 0.595 ;
            RECT 0.425 0.425 0.595 0.935 ;
            RECT 0.425 0.765 0.595 0.935 ;
            RECT 0.425 1.445 0.595 1.615 ;
            RECT 0.425 1.445 0.595 1.955 ;
            RECT 0.425 1.785 0.595 1.955 ;
            RECT 0.425 1.785 0.595 2.295 ;
            RECT 0.425 2.125 0.595 2.295 ;
            RECT 0.425 2.125 0.935 2.295 ;
            RECT 0.425 3.145 0.595 3.315 ;
            RECT 0.425 3.145 0.595 3.655 ;
            RECT 0.425 3.145 0.935 3.315 ;
            RECT 0.425 3.485 0.595 3.655 ;
            RECT 0.425 3.485 0.595 3.995 ;
            RECT 0.425 3.825 0.595 3.995 ;
            RECT 0.425 4.165 0.595 4.335 ;
            RECT 0.425 4.165 0.595 4.675 ;
            RECT 0.425 4.505 0.595 4.675 ;
            RECT 0.425 4.505 0.595 5.015 ;
            RECT 0.425 4.845 0.595 5.015 ;
            RECT 0.425 5.525 0.595 5.695 ;
            RECT 0.425 5.525 0.935 5.695 ;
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
            RECT 0.425 7.905 0.595 8.075 ;
            RECT 0.425 7.905 0.595 8.415 ;
            RECT 0.425 7.905 0.935 8.075 ;
            RECT 0.425 8.245 0.595 8.415 ;
            RECT 0.425 8.245 0.595 8.755 ;
            RECT 0.425 8.585 0.595 8.755 ;
            RECT 0.425 8.925 0.595 9.095 ;
            RECT 0.425 8.925 0.595 9.435 ;
            RECT 0.425 8.925 0.935 9.095 ;
            RECT 0.425 9.265 0.595 9.435 ;
            RECT 0.425 9.945 0.595 10.115 ;
            RECT 0.425 9.945 0.595 10.455 ;
            RECT 0.425 10.285 0.595 10.455 ;
            RECT 0.425 10.625 0.595 10.795 ;
            RECT 0.425 10.625 0.935 10.795 ;
            RECT 0.765 0.085 0.935 0.255 ;
            RECT 0.765 0.085 1.275 0.255 ;
            RECT 0.765 1.105 0.935 1.275 ;
            RECT 0.765 1.105 0.935 1.615 ;
            RECT 0.765 1.445 0.935 1.615 ;
            RECT 0.765 2.125 0.935 2.295 ;
            RECT 0.765 2.125 1.275 2.295 ;
            RECT 0.765 3.145 0.935 3.315 ;
            RECT 0.765 3.145 1.275 3.315 ;
            RECT 0.765 3.485 0.935 3.655 ;
            RECT 0.765 3.485 1.275 3.655 ;
            RECT 0.765 3.825 0.935 3.995 ;
            RECT 0.765 3.825 0.935 4.335 ;
            RECT 0.765 4.165 0.935 4.335 ;
            RECT 0.765 4.165 0.935 4.675 ;
            RECT 0.765 4.505 0.935 4.675 ;
            RECT 0.765 4.505 0.935 5.015 ;
            RECT 0.765 4.845 0.935 5.015 ;
            RECT 0.765 4.845 0.935 5.355 ;
            RECT 0.765 5.185 0.935 5.355 ;
            RECT 0.765 5.185 1.275 5.355 ;
            RECT 0.765 5.525 0.935 5.695 ;
            RECT 0.765 5.525 1.275 5.695 ;
            RECT 0.765 6.545 0.935 6.715 ;
            RECT 0.765 6.545 0.935 7.055 ;
            RECT 0.765 6.545 1.275 6.715 ;
            RECT 0.765 6.885 0.935 7.055 ;
            RECT 0.765 7.905 0.935 8.075 ;
            RECT 0.765 7.905 1.275 8.075 ;
            RECT 0.765 8.585 0.935 8.755 ;
            RECT 0.765 8.585 0.935 9.095 ;
            RECT 0.765 8.585 1.275 8.755 ;
            RECT 0.765 8.925 0.935 9.095 ;
            RECT 0.765 9.265 0.935 9.435 ;
            RECT 0.765 9.265 0.935 9.775 ;
            RECT 0.765 9.605 0.935 9.775 ;
            RECT 0.765 10.625 0.935 10.795 ;
            RECT 0.765 10.625 1.275 10.795 ;
            RECT 1.105 0.085 1.275 0.255 ;
            RECT 1.105 0.085 1.615 0.255 ;
            RECT 1.105 0.425 1.275 0.595 ;
            RECT 1.105 0.425 1.275 0.935 ;
            RECT 1.105 0.765 1.275 0.935 ;
            RECT 1.105 0.765 1.275 1.275 ;
            RECT 1.105 0.765 1.615 0.935 ;
            RECT 1.105 1.105 1.275 1.275 ;
            RECT 1.105 1.105 1.275 1.615 ;
            RECT 1.105 1.445 1.275 1.615 ;
            RECT 1.105 1.445 1.275 1.955 ;
            RECT 1.105 1.785 1.275 1.955 ;
            RECT 1.105 2.125 1.275 2.295 ;
            RECT 1.105 2.125 1.275 2.635 ;
            RECT 1.105 2.465 1.275 2.635 ;
            RECT 1.105 2.465 1.615 2.635 ;
            RECT 1.105 3.145 1.275 3.315 ;
            RECT 1.105 3.145 1.615 3.315 ;
            RECT 1.105 3.485 1.275 3.655 ;
            RECT 1.105 3.485 1.275 3.995 ;
            RECT 1.105 3.825 1.275 3.995 ;
            RECT 1.105 3.825 1.275 4.335 ;
            RECT 1.105 4.165 1.275 4.335 ;
            RECT 1.105 4.165 1.275 4.675 ;
            RECT 1.105 4.505 1.275 4.675 ;
            RECT 1.105 4.505 1.275 5.015 ;
            RECT 1.105 4.845 1.275 5.015 ;
            RECT 1.105 5.185 1.275 5.355 ;
            RECT 1.105 5.185 1.615 5.355 ;
            RECT 1.105 5.525 1.275 5.695 ;
            RECT 1.105 5.525 1.275 6.035 ;
            RECT 1.105 5.865 1.275 6.035 ;
            RECT 1.105 5.865 1.275 6.375 ;
            RECT 1.105 6.205 1.275 6.375 ;
            RECT 1.105 6.545 1.275 6.715 ;
            RECT 1.105 6.885 1.275 7.055 ;
            RECT 1.105 6.885 1.275 7.395 ;
            RECT 1.105 7.225 1.275 7.395 ;
            RECT 1.105 7.225 1.275 7.735 ;
            RECT 1.105 7.565 1.275 7.735 ;
            RECT 1.105 7.905 1.275 8.075 ;
            RECT 1.105 7.905 1.615 8.075 ;
            RECT 1.105 8.585 1.275 8.755 ;
            RECT 1.105 8.585 1.615 8.755 ;
            RECT 1.105 8.925 1.275 9.095 ;
            RECT 1.105 8.925 1.275 9.435 ;
            RECT 1.105 9.265 1.275 9.435 ;
            RECT 1.105 9.265 1.275 9.775 ;
            RECT 1.105 9.605 1.275 9.775 ;
            RECT 1.105 9.605 1.275 10.115 ;
            RECT 1.105 9.945 1.275 10.115 ;
            RECT 1.105 9.945 1.275 10.455 ;
            RECT 1.105 10.285 1.275 10.455 ;
            RECT 1.105 10.285 1.615 10.455 ;
            RECT 1.105 10.625 1.275 10.795 ;
            RECT 1.105 10.625 1.615 10.795 ;
            RECT 1.445 0.085 1.615 0.255 ;
            RECT 1.445 0.085 1.955 0.255 ;
            RECT 1.445 0.765 1.615 0.935 ;
            RECT 1.445 1.105 1.615 1.275 ;
            RECT 1.445 1.105 1.615 1.615 ;
            RECT 1.445 1.445 1.615 1.615 ;
            RECT 1.445 1.445 1.615 1.955 ;
            RECT 1.445 1.785 1.615 1.955 ;
            RECT 1.445 1.785 1.615 2.295 ;
            RECT 1.445 2.125 1.615 2.295 ;
            RECT 1.445 2.125 1.955 2.295 ;
            RECT 1.445 2.465 1.615 2.635 ;
            RECT 1.445 2.465 1.955 2.635 ;
            RECT 1.445 3.145 1.615 3.315 ;
            RECT 1.445 3.145 1.955 3.315 ;
            RECT 1.445 3.485 1.615 3.655 ;
            RECT 1.445 3.485 1.615 3.995 ;
            RECT 1.445 3.825 1.615 3.995 ;
            RECT 1.445 3.825 1.615 4.335 ;
            RECT 1.445 4.165 1.615 4.335 ;
            RECT 1.445 5.185 1.615 5.355 ;
            RECT 1.445 5.185 1.955 5.355 ;
            RECT 1.445 5.525 1.615 5.695 ;
            RECT 1.445 5.525 1.615 6.035 ;
            RECT 1.445 5.525 1.955 5.695 ;
            RECT 1.445 5.865 1.615 6.035 ;
            RECT 1.445 6.545 1.615 6.715 ;
            RECT 1.445 6.545 1.615 7.055 ;
            RECT 1.445 6.885 1.615 7.055 ;
            RECT 1.445 6.885 1.615 7.395 ;
            RECT 1.445 7.225 1.615 7.395 ;
            RECT 1.445 7.225 1.615 7.735 ;
            RECT 1.445 7.565 1.615 7.735 ;
            RECT 1.445 7.565 1.615 8.075 ;
            RECT 1.445 7.905 1.615 8.075 ;
            RECT 1.445 8.585 1.615 8.755 ;
            RECT 1.445 8.585 1.955 8.755 ;
            RECT 1.445 8.925 1.615 9.095 ;
            RECT 1.445 8.925 1.615 9.435 ;
            RECT 1.445 9.265 1.615 9.435 ;
            RECT 1.445 9.265 1.615 9.775 ;
            RECT 1.445 9.605 1.615 9.775 ;
            RECT 1.445 10.285 1.615 10.455 ;
            RECT 1.445 10.625 1.615 10.795 ;
            RECT 1.445 10.625 1.955 10.795 ;
            RECT 1.785 0.085 1.955 0.255 ;
            RECT 1.785 0.085 2.295 0.255 ;
            RECT 1.785 0.425 1.955 0.595 ;
            RECT 1.785 0.425 1.955 0.935 ;
            RECT 1.785 0.765 1.955 0.935 ;
            RECT 1.785 0.765 1.955 1.275 ;
            RECT 1.785 1.105 1.955 1.275 ;
            RECT 1.785 1.105 2.295 1.275 ;
            RECT 1.785 1.445 1.955 1.615 ;
            RECT 1.785 1.445 1.955 1.955 ;
            RECT 1.785 1.785 1.955 1.955 ;
            RECT 1.785 2.125 1.955 2.295 ;
            RECT 1.785 2.465 1.955 2.635 ;
            RECT 1.785 2.465 2.295 2.635 ;
            RECT 1.785 3.145 1.955 3.315 ;
            RECT 1.785 3.145 2.295 3.315 ;
            RECT 1.785 3.485 1.955 3.655 ;
            RECT 1.785 3.485 1.955 3.995 ;
            RECT 1.785 3.825 1.955 3.995 ;
            RECT 1.785 3.825 1.955 4.335 ;
            RECT 1.785 4.165 1.955 4.335 ;
            RECT 1.785 4.505 1.955 4.675 ;
            RECT 1.785 4.505 1.955 5.015 ;
            RECT 1.785 4.505 2.295 4.675 ;
            RECT 1.785 4.845 1.955 5.015 ;
            RECT 1.785 5.185 1.955 5.355 ;
            RECT 1.785 5.185 2.295 5.355 ;
            RECT 1.785 5.525 1.955 5.695 ;
            RECT 1.785 5.525 2.295 5.695 ;
            RECT 1.785 5.865 1.955 6.035 ;
            RECT 1.785 5.865 1.955 6.375 ;
            RECT 1.785 6.205 1.955 6.375 ;
            RECT 1.785 6.205 1.955 6.715 ;
            RECT 1.785 6.545 1.955 6.715 ;
            RECT 1.785 6.545 1.955 7.055 ;
            RECT 1.785 6.885 1.955 7.055 ;
            RECT 1.785 6.885 1.955 7.395 ;
            RECT 1.785 7.225 1.955 7.395 ;
            RECT 1.785 7.225 1.955 7.735 ;
            RECT 1.785 7.565 1.955 7.735 ;
            RECT 1.785 7.565 1.955 8.075 ;
            RECT 1.785 7.905 1.955 8.075 ;
            RECT 1.785 7.905 2.295 8.075 ;
            RECT 1.785 8.585 1.955 8.755 ;
            RECT 1.785 8.585 2.295 8.755 ;
            RECT 1.785 8.925 1.955 9.095 ;
            RECT 1.785 8.925 1.955 9.435 ;
            RECT 1.785 9.265 1.955 9.435 ;
            RECT 1.785 9.265 1.955 9.775 ;
            RECT 1.785 9.605 1.955 9.775 ;
            RECT 1.785 9.945 1.955 10.115 ;
            RECT 1.785 9.945 1.955 10.455 ;
            RECT 1.785 9.945 2.295 10.115 ;
            RECT 1.785 10.285 1.955 10.455 ;
            RECT 1.785 10.625 1.955 10.795 ;
            RECT 1.785 10.625 2.295 10.795 ;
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
            RECT 2.125 3.145 2.295 3.315 ;
            RECT 2.125 3.145 2.295 3.655 ;
            RECT 2.125 3.485 2.295 3.655 ;
            RECT 2.125 3.485 2.295 3.995 ;
            RECT 2.125 3.825 2.295 3.995 ;
            RECT 2.125 3.825 2.295 4.335 ;
            RECT 2.125 4.165 2.295 4.335 ;
            RECT 2.125 4.165 2.295 4.675 ;
            RECT 2.125 4.505 2.295 4.675 ;
            RECT 2.125 5.185 2.295 5.355 ;
            RECT 2.125 5.185 2.635 5.355 ;
            RECT 2.125 5.525 2.295 5.695 ;
            RECT 2.125 5.525 2.635 5.695 ;
            RECT 2.125 7.565 2.295 7.735 ;
            RECT 2.125 7.565 2.635 7.735 ;
            RECT 2.125 7.905 2.295 8.075 ;
            RECT 2.125 7.905 2.295 8.415 ;
            RECT 2.125 7.905 2.635 8.075 ;
            RECT 2.125 8.245 2.295 8.415 ;
            RECT 2.125 8.245 2.295 8.755 ;
            RECT 2.125 8.585 2.295 8.755 ;
            RECT 2.125 8.585 2.295 9.095 ;
            RECT 2.125 8.925 2.295 9.095 ;
            RECT 2.125 8.925 2.295 9.435 ;
            RECT 2.125 9.265 2.295 9.435 ;
            RECT 2.125 9.265 2.295 9.775 ;
            RECT 2.125 9.605 2.295 9.775 ;
            RECT 2.125 9.605 2.295 10.115 ;
            RECT 2.125 9.945 2.295 10.115 ;
            RECT 2.125 10.625 2.295 10.795 ;
            RECT 2.125 10.625 2.635 10.795 ;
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
            RECT 2.465 5.185 2.635 5.355 ;
            RECT 2.465 5.185 2.975 5.355 ;
            RECT 2.465 5.525 2.635 5.695 ;
            RECT 2.465 5.525 2.975 5.695 ;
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
            RECT 2.465 8.245 2.635 8.415 ;
            RECT 2.465 8.245 2.635 8.755 ;
            RECT 2.465 8.585 2.635 8.755 ;
            RECT 2.465 8.585 2.635 9.095 ;
            RECT 2.465 8.925 2.635 9.095 ;
            RECT 2.465 8.925 2.635 9.435 ;
            RECT 2.465 9.265 2.635 9.435 ;
            RECT 2.465 9.265 2.635 9.775 ;
            RECT 2.465 9.605 2.635 9.775 ;
            RECT 2.465 9.605 2.635 10.115 ;
            RECT 2.465 9.945 2.635 10.115 ;
            RECT 2.465 9.945 2.635 10.455 ;
            RECT 2.465 10.285 2.635 10.455 ;
            RECT 2.465 10.625 2.635 10.795 ;
            RECT 2.465 10.625 2.975 10.795 ;
            RECT 2.805 0.085 2.975 0.255 ;
            RECT 2.805 0.085 2.975 0.595 ;
            RECT 2.805 0.425 2.975 0.595 ;
            RECT 2.805 0.425 3.315 0.595 ;
            RECT 2.805 1.105 2.975 1.275 ;
            RECT 2.805 1.105 2.975 1.615 ;
            RECT 2.805 1.445 2.975 1.615 ;
            RECT 2.805 3.825 2.975 3.995 ;
            RECT 2.805 3.825 2.975 4.335 ;
            RECT 2.805 4.165 2.975 4.335 ;
            RECT 2.805 4.165 2.975 4.675 ;
            RECT 2.805 4.165 3.315 4.335 ;
            RECT 2.805 4.505 2.975 4.675 ;
            RECT 2.805 4.505 2.975 5.015 ;
            RECT 2.805 4.845 2.975 5.015 ;
            RECT 2.805 4.845 2.975 5.355 ;
            RECT 2.805 5.185 2.975 5.355 ;
            RECT 2.805 5.525 2.975 5.695 ;
            RECT 2.805 5.525 2.975 6.035 ;
            RECT 2.805 5.865 2.975 6.035 ;
            RECT 2.805 5.865 2.975 6.375 ;
            RECT 2.805 6.205 2.975 6.375 ;
            RECT 2.805 6.205 2.975 6.715 ;
            RECT 2.805 6.545 2.975 6.715 ;
            RECT 2.805 6.545 2.975 7.055 ;
            RECT 2.805 6.885 2.975 7.055 ;
            RECT 2.805 7.565 2.975 7.735 ;
            RECT 2.805 7.565 3.315 7.735 ;
            RECT 2.805 7.905 2.975 8.075 ;
            RECT 2.805 7.905 3.315 8.075 ;
            RECT 2.805 8.585 2.975 8.755 ;
            RECT 2.805 8.585 3.315 8.755 ;
            RECT 2.805 9.265 2.975 9.435 ;
            RECT 2.805 9.265 2.975 9.775 ;
            RECT 2.805 9.605 2.975 9.775 ;
            RECT 2.805 9.605 2.975 10.115 ;
            RECT 2.805 9.945 2.975 10.115 ;
            RECT 2.805 9.945 2.975 10.455 ;
            RECT 2.805 10.285 2.975 10.455 ;
            RECT 2.805 10.625 2.975 10.795 ;
            RECT 2.805 10.625 3.315 10.795 ;
            RECT 3.145 0.425 3.315 0.595 ;
            RECT 3.145 0.425 3.315 0.935 ;
            RECT 3.145 0.765 3.315 0.935 ;
            RECT 3.145 0.765 3.655 0.935 ;
            RECT 3.145 1.785 3.315 1.955 ;
            RECT 3.145 1.785 3.315 2.295 ;
            RECT 3.145 1.785 3.655 1.955 ;
            RECT 3.145 2.125 3.315 2.295 ;
            RECT 3.145 2.125 3.315 2.635 ;
            RECT 3.145 2.465 3.315 2.635 ;
            RECT 3.145 2.465 3.315 2.975 ;
            RECT 3.145 2.805 3.315 2.975 ;
            RECT 3.145 2.805 3.315 3.315 ;
            RECT 3.145 3.145 3.315 3.315 ;
            RECT 3.145 3.145 3.315 3.655 ;
            RECT 3.145 3.485 3.315 3.655 ;
            RECT 3.145 3.485 3.315 3.995 ;
            RECT 3.145 3.825 3.315 3.995 ;
            RECT 3.145 4.165 3.315 4.335 ;
            RECT 3.145 4.505 3.315 4.675 ;
            RECT 3.145 4.505 3.315 5.015 ;
            RECT 3.145 4.505 3.655 4.675 ;
            RECT 3.145 4.845 3.315 5.015 ;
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
            RECT 3.145 8.245 3.315 8.415 ;
            RECT 3.145 8.245 3.315 8.755 ;
            RECT 3.145 8.585 3.315 8.755 ;
            RECT 3.145 8.585 3.315 9.095 ;
            RECT 3.145 8.925 3.315 9.095 ;
            RECT 3.145 9.605 3.315 9.775 ;
            RECT 3.145 9.605 3.315 10.115 ;
            RECT 3.145 9.945 3.315 10.115 ;
            RECT 3.145 9.945 3.315 10.455 ;
            RECT 3.145 10.285 3.315 10.455 ;
            RECT 3.145 10.285 3.315 10.795 ;
            RECT 3.145 10.625 3.315 10.795 ;
            RECT 3.485 0.765 3.655 0.935 ;
            RECT 3.485 0.765 3.655 1.275 ;
            RECT 3.485 1.105 3.655 1.275 ;
            RECT 3.485 1.105 3.655 1.615 ;
            RECT 3.485 1.445 3.655 1.615 ;
            RECT 3.485 1.785 3.655 1.955 ;
            RECT 3.485 1.785 3.995 1.955 ;
            RECT 3.485 2.125 3.655 2.295 ;
            RECT 3.485 2.125 3.655 2.635 ;
            RECT 3.485 2.465 3.655 2.635 ;
            RECT 3.485 2.465 3.655 2.975 ;
            RECT 3.485 2.805 3.655 2.975 ;
            RECT 3.485 2.805 3.655 3.315 ;
            RECT 3.485 3.145 3.655 3.315 ;
            RECT 3.485 3.145 3.655 3.655 ;
            RECT 3.485 3.485 3.655 3.655 ;
            RECT 3.485 3.485 3.655 3.995 ;
            RECT 3.485 3.825 3.655 3.995 ;
            RECT 3.485 3.825 3.655 4.335 ;
            RECT 3.485 4.165 3.655 4.335 ;
            RECT 3.485 4.165 3.655 4.675 ;
            RECT 3.485 4.505 3.655 4.675 ;
            RECT 3.485 6.885 3.655 7.055 ;
            RECT 3.485 6.885 3.995 7.055 ;
            RECT 3.485 7.565 3.655 7.735 ;
            RECT 3.485 7.565 3.655 8.075 ;
            RECT 3.485 7.905 3.655 8.075 ;
            RECT 3.825 1.785 3.995 2.295 ;
            RECT 3.825 1.785 4.165 1.955 ;
            RECT 3.825 2.125 4.165 2.295 ;
            RECT 3.825 6.885 4.165 7.055 ;
        LAYER met1 ;
            RECT 0.395 0.705 0.625 0.995 ;
            RECT 0.395 4.105 0.625 4.395 ;
            RECT 0.395 4.785 0.625 5.075 ;
            RECT 0.395 5.805 0.625 6.095 ;
            RECT 0.395 8.525 0.625 8.815 ;
            RECT 0.395 9.885 0.625 10.175 ;
            RECT 0.44 0.78 0.58 0.92 ;
            RECT 0.44 0.78 0.92 0.92 ;
            RECT 0.44 4.18 0.58 4.32 ;
            RECT 0.44 4.18 0.92 4.32 ;
            RECT 0.44 4.86 0.58 5 ;
            RECT 0.44 4.86 0.58 5.34 ;
            RECT 0.44 5.2 0.58 5.34 ;
            RECT 0.44 5.2 0.58 5.68 ;
            RECT 0.44 5.54 0.58 5.68 ;
            RECT 0.44 5.54 0.58 6.02 ;
            RECT 0.44 5.88 0.58 6.02 ;
            RECT 0.44 8.6 0.58 8.74 ;
            RECT 0.44 8.6 0.58 9.08 ;
            RECT 0.44 8.94 0.58 9.08 ;
            RECT 0.44 8.94 0.58 9.42 ;
            RECT 0.44 9.28 0.58 9.42 ;
            RECT 0.44 9.28 0.58 9.76 ;
            RECT 0.44 9.62 0.58 9.76 ;
            RECT 0.44 9.62 0.58 10.1 ;
            RECT 0.44 9.96 0.58 10.1 ;
            RECT 0.51 9.885 0.85 10.175 ;
            RECT 0.735 1.385 0.965 1.675 ;
            RECT 0.735 3.425 0.965 3.715 ;
            RECT 0.735 9.205 0.965 9.495 ;
            RECT 0.78 0.78 0.92 0.92 ;
            RECT 0.78 0.78 1.26 0.92 ;
            RECT 0.78 1.46 0.92 1.6 ;
            RECT 0.78 1.46 0.92 1.94 ;
            RECT 0.78 1.8 0.92 1.94 ;
            RECT 0.78 1.8 0.92 2.28 ;
            RECT 0.78 2.14 0.92 2.28 ;
            RECT 0.78 2.14 0.92 2.62 ;
            RECT 0.78 2.48 0.92 2.62 ;
            RECT 0.78 2.48 0.92 2.96 ;
            RECT 0.78 2.82 0.92 2.96 ;
            RECT 0.78 2.82 0.92 3.3 ;
            RECT 0.78 3.16 0.92 3.3 ;
            RECT 0.78 3.16 0.92 3.64 ;
            RECT 0.78 3.5 0.92 3.64 ;
            RECT 0.78 4.18 0.92 4.32 ;
            RECT 0.78 4.18 1.26 4.32 ;
            RECT 0.78 5.88 0.92 6.02 ;
            RECT 0.78 5.88 0.92 6.36 ;
            RECT 0.78 5.88 1.26 6.02 ;
            RECT 0.78 6.22 0.92 6.36 ;
            RECT 0.78 6.22 0.92 6.7 ;
            RECT 0.78 6.56 0.92 6.7 ;
            RECT 0.78 6.56 0.92 7.04 ;
            RECT 0.78 6.9 0.92 7.04 ;
            RECT 0.78 6.9 0.92 7.38 ;
            RECT 0.78 7.24 0.92 7.38 ;
            RECT 0.78 7.24 0.92 7.72 ;
            RECT 0.78 7.58 0.92 7.72 ;
            RECT 0.78 7.58 0.92 8.06 ;
            RECT 0.78 7.92 0.92 8.06 ;
            RECT 0.78 7.92 0.92 8.4 ;
            RECT 0.78 8.26 0.92 8.4 ;
            RECT 0.78 8.26 0.92 8.74 ;
            RECT 0.78 8.6 0.92 8.74 ;
            RECT 0.78 8.6 0.92 9.08 ;
            RECT 0.78 8.94 0.92 9.08 ;
            RECT 0.78 8.94 0.92 9.42 ;
            RECT 0.78 9.28 0.92 9.42 ;
            RECT 0.78 9.96 1.26 10.1 ;
            RECT 1.075 2.065 1.305 2.355 ;
            RECT 1.075 4.785 1.305 5.075 ;
            RECT 1.075 6.485 1.305 6.775 ;
            RECT 1.075 7.165 1.305 7.455 ;
            RECT 1.12 0.78 1.26 0.92 ;
            RECT 1.12 0.78 1.26 1.26 ;
            RECT 1.12 1.12 1.26 1.26 ;
            RECT 1.12 1.12 1.26 1.6 ;
            RECT 1.12 1.46 1.26 1.6 ;
            RECT 1.12 1.46 1.6 1.6 ;
            RECT 1.12 2.14 1.26 2.28 ;
            RECT 1.12 2.14 1.26 2.62 ;
            RECT 1.12 2.48 1.26 2.62 ;
            RECT 1.12 2.48 1.26 2.96 ;
            RECT 1.12 2.82 1.26 2.96 ;
            RECT 1.12 2.82 1.26 3.3 ;
            RECT 1.12 3.16 1.26 3.3 ;
            RECT 1.12 3.16 1.26 3.64 ;
            RECT 1.12 3.5 1.26 3.64 ;
            RECT 1.12 3.5 1.6 3.64 ;
            RECT 1.12 4.18 1.26 4.32 ;
            RECT 1.12 4.18 1.6 4.32 ;
            RECT 1.12 4.86 1.26 5 ;
            RECT 1.12 4.86 1.26 5.34 ;
            RECT 1.12 5.2 1.26 5.34 ;
            RECT 1.12 5.2 1.26 5.68 ;
            RECT 1.12 5.54 1.26 5.68 ;
            RECT 1.12 5.54 1.26 6.02 ;
            RECT 1.12 5.88 1.26 6.02 ;
            RECT 1.12 5.88 1.6 6.02 ;
            RECT 1.12 6.56 1.26 6.7 ;
            RECT 1.12 6.56 1.6 6.7 ;
            RECT 1.12 7.24 1.26 7.38 ;
            RECT 1.12 7.24 1.6 7.38 ;
            RECT 1.12 9.62 1.26 9.76 ;
            RECT 1.12 9.62 1.26 10.1 ;
            RECT 1.12 9.62 1.6 9.76 ;
            RECT 1.12 9.96 1.26 10.1 ;
            RECT 1.415 0.705 1.645 0.995 ;
            RECT 1.415 3.425 1.645 3.715 ;
            RECT 1.415 5.805 1.645 6.095 ;
            RECT 1.415 8.865 1.645 9.155 ;
            RECT 1.415 10.225 1.645 10.515 ;
            RECT 1.46 0.78 1.6 0.92 ;
            RECT 1.46 0.78 1.94 0.92 ;
            RECT 1.46 1.46 1.6 1.6 ;
            RECT 1.46 1.46 1.94 1.6 ;
            RECT 1.46 3.5 1.6 3.64 ;
            RECT 1.46 3.5 1.94 3.64 ;
            RECT 1.46 4.18 1.6 4.32 ;
            RECT 1.46 4.18 1.94 4.32 ;
            RECT 1.46 5.88 1.6 6.02 ;
            RECT 1.46 6.56 1.6 6.7 ;
            RECT 1.46 6.56 1.94 6.7 ;
            RECT 1.46 7.24 1.6 7.38 ;
            RECT 1.46 7.24 1.94 7.38 ;
            RECT 1.46 7.58 1.6 7.72 ;
            RECT 1.46 7.58 1.6 8.06 ;
            RECT 1.46 7.58 1.94 7.72 ;
            RECT 1.46 7.92 1.6 8.06 ;
            RECT 1.46 7.92 1.6 8.4 ;
            RECT 1.46 8.26 1.6 8.4 ;
            RECT 1.46 8.26 1.6 8.74 ;
            RECT 1.46 8.6 1.6 8.74 ;
            RECT 1.46 8.6 1.6 9.08 ;
            RECT 1.46 8.94 1.6 9.08 ;
            RECT 1.46 9.62 1.6 9.76 ;
            RECT 1.46 9.62 1.94 9.76 ;
            RECT 1.46 10.3 1.6 10.44 ;
            RECT 1.46 10.3 1.94 10.44 ;
            RECT 1.755 1.385 1.985 1.675 ;
            RECT 1.755 2.065 1.985 2.355 ;
            RECT 1.755 4.105 1.985 4.395 ;
            RECT 1.755 4.785 1.985 5.075 ;
            RECT 1.755 9.545 1.985 9.835 ;
            RECT 1.8 0.78 1.94 0.92 ;
            RECT 1.8 0.78 2.28 0.92 ;
            RECT 1.8 1.46 1.94 1.6 ;
            RECT 1.8 1.46 2.28 1.6 ;
            RECT 1.8 2.14 1.94 2.28 ;
            RECT 1.8 2.14 2.28 2.28 ;
            RECT 1.8 3.5 1.94 3.64 ;
            RECT 1.8 3.5 2.28 3.64 ;
            RECT 1.8 4.18 1.94 4.32 ;
            RECT 1.8 4.86 1.94 5 ;
            RECT 1.8 4.86 2.28 5 ;
            RECT 1.8 6.22 1.94 6.36 ;
            RECT 1.8 6.22 1.94 6.7 ;
            RECT 1.8 6.22 2.28 6.36 ;
            RECT 1.8 6.56 1.94 6.7 ;
            RECT 1.8 6.9 1.94 7.04 ;
            RECT 1.8 6.9 1.94 7.38 ;
            RECT 1.8 6.9 2.28 7.04 ;
            RECT 1.8 7.24 1.94 7.38 ;
            RECT 1.8 7.58 1.94 7.72 ;
            RECT 1.8 7.58 2.28 7.72 ;
            RECT 1.8 9.62 1.94 9.76 ;
            RECT 1.8 10.3 1.94 10.44 ;
            RECT 1.8 10.3 2.28 10.44 ;
            RECT 2.095 7.505 2.325 7.795 ;
            RECT 2.14 0.78 2.28 0.92 ;
            RECT 2.14 0.78 2.28 1.26 ;
            RECT 2.14 1.12 2.28 1.26 ;
            RECT 2.14 1.12 2.62 1.26 ;
            RECT 2.14 1.46 2.28 1.6 ;
            RECT 2.14 1.46 2.28 1.94 ;
            RECT 2.14 1.8 2.28 1.94 ;
            RECT 2.14 1.8 2.62 1.94 ;
            RECT 2.14 2.14 2.28 2.28 ;
            RECT 2.14 2.14 2.62 2.28 ;
            RECT 2.14 3.5 2.28 3.64 ;
            RECT 2.14 3.5 2.62 3.64 ;
            RECT 2.14 4.52 2.28 4.66 ;
            RECT 2.14 4.52 2.28 5 ;
            RECT 2.14 4.52 2.62 4.66 ;
            RECT 2.14 4.86 2.28 5 ;
            RECT 2.14 4.86 2.28 5.34 ;
            RECT 2.14 5.2 2.28 5.34 ;
            RECT 2.14 5.2 2.28 5.68 ;
            RECT 2.14 5.54 2.28 5.68 ;
            RECT 2.14 5.54 2.28 6.02 ;
            RECT 2.14 5.88 2.28 6.02 ;
            RECT 2.14 5.88 2.28 6.36 ;
            RECT 2.14 6.22 2.28 6.36 ;
            RECT 2.14 6.9 2.28 7.04 ;
            RECT 2.14 6.9 2.62 7.04 ;
            RECT 2.14 7.58 2.28 7.72 ;
            RECT 2.14 10.3 2.28 10.44 ;
            RECT 2.14 10.3 2.62 10.44 ;
            RECT 2.435 0.365 2.665 0.655 ;
            RECT 2.435 3.425 2.665 3.715 ;
            RECT 2.435 5.805 2.665 6.095 ;
            RECT 2.48 0.44 2.62 0.58 ;
            RECT 2.48 0.44 2.96 0.58 ;
            RECT 2.48 1.12 2.62 1.26 ;
            RECT 2.48 1.12 2.96 1.26 ;
            RECT 2.48 1.8 2.62 1.94 ;
            RECT 2.48 1.8 2.96 1.94 ;
            RECT 2.48 2.14 2.62 2.28 ;
            RECT 2.48 2.14 2.96 2.28 ;
            RECT 2.48 3.5 2.62 3.64 ;
            RECT 2.48 5.88 2.62 6.02 ;
            RECT 2.48 5.88 2.96 6.02 ;
            RECT 2.48 6.9 2.62 7.04 ;
            RECT 2.48 6.9 2.62 7.38 ;
            RECT 2.48 7.24 2.62 7.38 ;
            RECT 2.48 7.24 2.62 7.72 ;
            RECT 2.48 7.58 2.62 7.72 ;
            RECT 2.48 7.58 2.62 8.06 ;
            RECT 2.48 7.58 2.96 7.72 ;
            RECT 2.48 7.92 2.62 8.06 ;
            RECT 2.48 7.92 2.62 8.4 ;
            RECT 2.48 8.26 2.62 8.4 ;
            RECT 2.48 8.26 2.62 8.74 ;
            RECT 2.48 8.6 2.62 8.74 ;
            RECT 2.48 8.6 2.96 8.74 ;
            RECT 2.48 10.3 2.62 10.44 ;
            RECT 2.48 10.3 2.96 10.44 ;
            RECT 2.775 1.045 3.005 1.335 ;
            RECT 2.775 7.505 3.005 7.795 ;
            RECT 2.775 8.525 3.005 8.815 ;
            RECT 2.775 10.225 3.005 10.515 ;
            RECT 2.82 0.44 2.96 0.58 ;
            RECT 2.82 0.44 3.3 0.58 ;
            RECT 2.82 1.12 2.96 1.26 ;
            RECT 2.82 1.8 2.96 1.94 ;
            RECT 2.82 1.8 3.3 1.94 ;
            RECT 2.82 2.14 2.96 2.28 ;
            RECT 2.82 2.14 2.96 2.62 ;
            RECT 2.82 2.48 2.96 2.62 ;
            RECT 2.82 2.48 2.96 2.96 ;
            RECT 2.82 2.82 2.96 2.96 ;
            RECT 2.82 2.82 2.96 3.3 ;
            RECT 2.82 3.16 2.96 3.3 ;
            RECT 2.82 3.16 2.96 3.64 ;
            RECT 2.82 3.5 2.96 3.64 ;
            RECT 2.82 3.5 2.96 3.98 ;
            RECT 2.82 3.84 2.96 3.98 ;
            RECT 2.82 3.84 2.96 4.32 ;
            RECT 2.82 4.18 2.96 4.32 ;
            RECT 2.82 4.18 2.96 4.66 ;
            RECT 2.82 4.52 2.96 4.66 ;
            RECT 2.82 4.52 2.96 5 ;
            RECT 2.82 4.86 2.96 5 ;
            RECT 2.82 4.86 2.96 5.34 ;
            RECT 2.82 5.2 2.96 5.34 ;
            RECT 2.82 5.2 2.96 5.68 ;
            RECT 2.82 5.54 2.96 5.68 ;
            RECT 2.82 5.54 2.96 6.02 ;
            RECT 2.82 5.88 2.96 6.02 ;
            RECT 2.82 7.58 2.96 7.72 ;
            RECT 2.82 8.6 2.96 8.74 ;
            RECT 2.82 10.3 2.96 10.44 ;
            RECT 3.115 6.485 3.345 6.775 ;
            RECT 3.115 9.545 3.345 9.835 ;
            RECT 3.16 0.44 3.3 0.58 ;
            RECT 3.16 0.44 3.3 0.92 ;
            RECT 3.16 0.78 3.3 0.92 ;
            RECT 3.16 0.78 3.64 0.92 ;
            RECT 3.16 1.8 3.3 1.94 ;
            RECT 3.16 1.8 3.3 2.28 ;
            RECT 3.16 2.14 3.3 2.28 ;
            RECT 3.16 2.14 3.3 2.62 ;
            RECT 3.16 2.48 3.3 2.62 ;
            RECT 3.16 2.48 3.3 2.96 ;
            RECT 3.16 2.82 3.3 2.96 ;
            RECT 3.16 2.82 3.3 3.3 ;
            RECT 3.16 3.16 3.3 3.3 ;
            RECT 3.16 3.16 3.64 3.3 ;
            RECT 3.16 6.56 3.3 6.7 ;
            RECT 3.16 6.56 3.3 7.04 ;
            RECT 3.16 6.9 3.3 7.04 ;
            RECT 3.16 6.9 3.3 7.38 ;
            RECT 3.16 7.24 3.3 7.38 ;
            RECT 3.16 7.24 3.3 7.72 ;
            RECT 3.16 7.58 3.3 7.72 ;
            RECT 3.16 7.58 3.3 8.06 ;
            RECT 3.16 7.92 3.3 8.06 ;
            RECT 3.16 7.92 3.3 8.4 ;
            RECT 3.16 8.26 3.3 8.4 ;
            RECT 3.16 8.26 3.3 8.74 ;
            RECT 3.16 8.6 3.3 8.74 ;
            RECT 3.16 8.6 3.3 9.08 ;
            RECT 3.16 8.94 3.3 9.08 ;
            RECT 3.16 8.94 3.3 9.42 ;
            RECT 3.16 9.28 3.3 9.42 ;
            RECT 3.16 9.28 3.3 9.76 ;
            RECT 3.16 9.62 3.3 9.76 ;
            RECT 3.455 1.385 3.685 1.675 ;
            RECT 3.455 2.065 3.685 2.355 ;
            RECT 3.455 7.505 3.685 7.795 ;
            RECT 3.5 1.46 3.64 1.6 ;
            RECT 3.5 1.46 3.64 1.94 ;
            RECT 3.5 1.8 3.64 1.94 ;
            RECT 3.5 1.8 3.64 2.28 ;
            RECT 3.5 2.14 3.64 2.28 ;
            RECT 3.5 3.16 3.64 3.3 ;
            RECT 3.5 3.16 3.64 3.64 ;
            RECT 3.5 3.5 3.64 3.64 ;
            RECT 3.5 3.5 3.64 3.98 ;
            RECT 3.5 3.84 3.64 3.98 ;
            RECT 3.5 3.84 3.64 4.32 ;
            RECT 3.5 4.18 3.64 4.32 ;
            RECT 3.5 4.18 3.64 4.66 ;
            RECT 3.5 4.52 3.64 4.66 ;
            RECT 3.5 4.52 3.64 5 ;
            RECT 3.5 4.86 3.64 5 ;
            RECT 3.5 4.86 3.64 5.34 ;
            RECT 3.5 5.2 3.64 5.34 ;
            RECT 3.5 5.2 3.64 5.68 ;
            RECT 3.5 5.54 3.64 5.68 ;
            RECT 3.5 5.54 3.64 6.02 ;
            RECT 3.5 5.88 3.64 6.02 ;
            RECT 3.5 5.88 3.64 6.36 ;
            RECT 3.5 6.22 3.64 6.36 ;
            RECT 3.5 6.22 3.64 6.7 ;
            RECT 3.5 6.56 3.64 6.7 ;
            RECT 3.5 6.56 3.64 7.04 ;
            RECT 3.5 6.9 3.64 7.04 ;
            RECT 3.5 6.9 3.64 7.38 ;
            RECT 3.5 7.24 3.64 7.38 ;
            RECT 3.5 7.24 3.64 7.72 ;
            RECT 3.5 7.58 3.64 7.72 ;
    END
END fa_1
END LIBRARY

