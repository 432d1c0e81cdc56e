// xor2x_1 model, written by the switchslice crate; the function is written apart from the circuit
`timescale 1ns / 1ps
`celldefine
module xor2x_1 (A, B, VGND, VNB, VPB, VPWR, X, XN);
  input A;
  input B;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  output X;
  output XN;

  assign X = A ^ B;
  assign XN = ~(A ^ B);

  specify
    (A => X) = (0.368, 0.299);
    (B => X) = (0.332, 0.309);
    (A => XN) = (0.207, 0.263);
    (B => XN) = (0.217, 0.228);
  endspecify
endmodule
`endcelldefine
