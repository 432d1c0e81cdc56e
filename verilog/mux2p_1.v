// mux2p_1 model, written by the switchslice crate; the function is written apart from the circuit
`timescale 1ns / 1ps
`celldefine
module mux2p_1 (A0, A1, S, VGND, VNB, VPB, VPWR, Y);
  input A0;
  input A1;
  input S;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  output Y;

  assign Y = S ? A1 : A0;

  specify
    (A0 => Y) = (0.228, 0.359);
    (A1 => Y) = (0.236, 0.357);
    (S => Y) = (0.343, 0.385);
  endspecify
endmodule
`endcelldefine
