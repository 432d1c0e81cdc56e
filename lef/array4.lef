VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# array4, written by switchslice tile
MACRO array4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 19.04 BY 32.64 ;
  PIN NEG
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.09 7.58 14.95 7.72 ;
    END
  END NEG
  PIN NEGB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.73 6.22 16.31 6.36 ;
    END
  END NEGB
  PIN ONE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.05 1.12 16.99 1.26 ;
    END
  END ONE
  PIN TWO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.73 1.46 16.31 1.6 ;
    END
  END TWO
  PIN ZERO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.05 4.18 16.99 4.32 ;
    END
  END ZERO
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.05 12.34 16.99 12.48 ;
    END
  END S
  PIN booth_sel_1_PP_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.74 5.79 2 6.11 ;
    END
  END booth_sel_1_PP_0
  PIN booth_sel_1_X0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.1 0.69 3.36 1.01 ;
    END
  END booth_sel_1_X0_0
  PIN booth_sel_1_X1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.74 0.35 2 0.67 ;
    END
  END booth_sel_1_X1_0
  PIN booth_sel_1_PP_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.88 5.79 9.14 6.11 ;
    END
  END booth_sel_1_PP_1
  PIN booth_sel_1_X0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.52 0.69 7.78 1.01 ;
    END
  END booth_sel_1_X0_1
  PIN booth_sel_1_X1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.88 0.35 9.14 0.67 ;
    END
  END booth_sel_1_X1_1
  PIN booth_sel_1_PP_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.9 5.79 10.16 6.11 ;
    END
  END booth_sel_1_PP_2
  PIN booth_sel_1_X0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.26 0.69 11.52 1.01 ;
    END
  END booth_sel_1_X0_2
  PIN booth_sel_1_X1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.9 0.35 10.16 0.67 ;
    END
  END booth_sel_1_X1_2
  PIN booth_sel_1_PP_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 17.04 5.79 17.3 6.11 ;
    END
  END booth_sel_1_PP_3
  PIN booth_sel_1_X0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.68 0.69 15.94 1.01 ;
    END
  END booth_sel_1_X0_3
  PIN booth_sel_1_X1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 17.04 0.35 17.3 0.67 ;
    END
  END booth_sel_1_X1_3
  PIN inv_2_A_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.78 9.53 4.04 9.85 ;
    END
  END inv_2_A_0
  PIN inv_2_Y_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.1 8.51 3.36 8.83 ;
    END
  END inv_2_Y_0
  PIN inv_2_A_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.84 9.53 7.1 9.85 ;
    END
  END inv_2_A_1
  PIN inv_2_Y_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.52 8.51 7.78 8.83 ;
    END
  END inv_2_Y_1
  PIN inv_2_A_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.94 9.53 12.2 9.85 ;
    END
  END inv_2_A_2
  PIN inv_2_Y_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.26 8.51 11.52 8.83 ;
    END
  END inv_2_Y_2
  PIN inv_2_A_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15 9.53 15.26 9.85 ;
    END
  END inv_2_A_3
  PIN inv_2_Y_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.68 8.51 15.94 8.83 ;
    END
  END inv_2_Y_3
  PIN mux2p_1_A0_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.1 11.23 3.36 11.55 ;
    END
  END mux2p_1_A0_0
  PIN mux2p_1_A1_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.46 11.91 4.72 12.23 ;
    END
  END mux2p_1_A1_0
  PIN mux2p_1_Y_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.78 14.29 4.04 14.61 ;
    END
  END mux2p_1_Y_0
  PIN mux2p_1_A0_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.52 11.23 7.78 11.55 ;
    END
  END mux2p_1_A0_1
  PIN mux2p_1_A1_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.16 11.91 6.42 12.23 ;
    END
  END mux2p_1_A1_1
  PIN mux2p_1_Y_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.84 14.29 7.1 14.61 ;
    END
  END mux2p_1_Y_1
  PIN mux2p_1_A0_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.26 11.23 11.52 11.55 ;
    END
  END mux2p_1_A0_2
  PIN mux2p_1_A1_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.62 11.91 12.88 12.23 ;
    END
  END mux2p_1_A1_2
  PIN mux2p_1_Y_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.94 14.29 12.2 14.61 ;
    END
  END mux2p_1_Y_2
  PIN mux2p_1_A0_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.68 11.23 15.94 11.55 ;
    END
  END mux2p_1_A0_3
  PIN mux2p_1_A1_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.32 11.91 14.58 12.23 ;
    END
  END mux2p_1_A1_3
  PIN mux2p_1_Y_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15 14.29 15.26 14.61 ;
    END
  END mux2p_1_Y_3
  PIN xor2x_1_A_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.76 17.69 3.02 18.01 ;
    END
  END xor2x_1_A_0
  PIN xor2x_1_B_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.46 17.01 4.72 17.33 ;
    END
  END xor2x_1_B_0
  PIN xor2x_1_X_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.74 19.73 2 20.05 ;
    END
  END xor2x_1_X_0
  PIN xor2x_1_XN_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.1 20.41 3.36 20.73 ;
    END
  END xor2x_1_XN_0
  PIN xor2x_1_A_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.86 17.69 8.12 18.01 ;
    END
  END xor2x_1_A_1
  PIN xor2x_1_B_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.16 17.01 6.42 17.33 ;
    END
  END xor2x_1_B_1
  PIN xor2x_1_X_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.88 19.73 9.14 20.05 ;
    END
  END xor2x_1_X_1
  PIN xor2x_1_XN_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.52 20.41 7.78 20.73 ;
    END
  END xor2x_1_XN_1
  PIN xor2x_1_A_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.92 17.69 11.18 18.01 ;
    END
  END xor2x_1_A_2
  PIN xor2x_1_B_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.62 17.01 12.88 17.33 ;
    END
  END xor2x_1_B_2
  PIN xor2x_1_X_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.9 19.73 10.16 20.05 ;
    END
  END xor2x_1_X_2
  PIN xor2x_1_XN_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.26 20.41 11.52 20.73 ;
    END
  END xor2x_1_XN_2
  PIN xor2x_1_A_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 16.02 17.69 16.28 18.01 ;
    END
  END xor2x_1_A_3
  PIN xor2x_1_B_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.32 17.01 14.58 17.33 ;
    END
  END xor2x_1_B_3
  PIN xor2x_1_X_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 17.04 19.73 17.3 20.05 ;
    END
  END xor2x_1_X_3
  PIN xor2x_1_XN_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.68 20.41 15.94 20.73 ;
    END
  END xor2x_1_XN_3
  PIN fa_1_A_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.46 25.85 4.72 26.17 ;
    END
  END fa_1_A_0
  PIN fa_1_B_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.78 26.19 4.04 26.51 ;
    END
  END fa_1_B_0
  PIN fa_1_CI_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.08 31.63 2.34 31.95 ;
    END
  END fa_1_CI_0
  PIN fa_1_S_0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.78 30.95 4.04 31.27 ;
    END
  END fa_1_S_0
  PIN fa_1_A_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.16 28.23 6.42 28.55 ;
    END
  END fa_1_A_1
  PIN fa_1_B_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.84 27.89 7.1 28.21 ;
    END
  END fa_1_B_1
  PIN fa_1_S_1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.84 23.13 7.1 23.45 ;
    END
  END fa_1_S_1
  PIN fa_1_A_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.62 25.85 12.88 26.17 ;
    END
  END fa_1_A_2
  PIN fa_1_B_2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.94 26.19 12.2 26.51 ;
    END
  END fa_1_B_2
  PIN fa_1_S_2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.94 30.95 12.2 31.27 ;
    END
  END fa_1_S_2
  PIN fa_1_A_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.32 28.23 14.58 28.55 ;
    END
  END fa_1_A_3
  PIN fa_1_B_3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15 27.89 15.26 28.21 ;
    END
  END fa_1_B_3
  PIN fa_1_CO_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.98 31.63 14.24 31.95 ;
    END
  END fa_1_CO_3
  PIN fa_1_S_3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15 23.13 15.26 23.45 ;
    END
  END fa_1_S_3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 0 0.24 32.64 ;
        RECT 1.12 0 1.6 32.64 ;
        RECT 9.28 0 9.76 32.64 ;
        RECT 17.44 0 17.92 32.64 ;
        RECT 18.8 0 19.04 32.64 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.44 0 0.92 32.64 ;
        RECT 5.2 0 5.68 32.64 ;
        RECT 13.36 0 13.84 32.64 ;
        RECT 18.12 0 18.6 32.64 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0 0 19.04 32.64 ;
    LAYER met1 ;
      RECT 0 0 19.04 32.64 ;
    LAYER met2 ;
      RECT 0 0 19.04 32.64 ;
  END
END array4

END LIBRARY
