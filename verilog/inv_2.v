// inv_2 model, written by the switchslice crate; the function is written apart from the circuit
`timescale 1ns / 1ps
`celldefine
module inv_2 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (0.094, 0.058);
  endspecify
endmodule
`endcelldefine
