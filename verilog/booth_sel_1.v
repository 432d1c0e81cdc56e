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
endmodule
`endcelldefine
