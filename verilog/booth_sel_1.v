// booth_sel_1 model, written by the switchslice crate; the function is written apart from the circuit
`timescale 1ns / 1ps
`celldefine
module booth_sel_1 (NEG, NEGB, ONE, PP, TWO, VGND, VNB, VPB, VPWR, X0, X1, ZERO);
  input NEG;
  input NEGB;
  input ONE;
  output PP;
  input TWO;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  input X0;
  input X1;
  input ZERO;

  assign PP = ((X1 & ONE) | (X0 & TWO)) ^ NEG;

  specify
    (NEG => PP) = (0.160, 0.250);
    (NEGB => PP) = (0.160, 0.250);
    (ONE => PP) = (0.482, 0.623);
    (TWO => PP) = (0.482, 0.623);
    (X0 => PP) = (0.501, 0.643);
    (X1 => PP) = (0.502, 0.643);
    (ZERO => PP) = (0.481, 0.621);
  endspecify
endmodule
`endcelldefine
