// fa_1 model, written by the switchslice crate; the function is written apart from the circuit
`timescale 1ns / 1ps
`celldefine
module fa_1 (A, B, CI, CO, S, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input CI;
  output CO;
  output S;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    (A => CO) = (0.348, 0.358);
    (B => CO) = (0.376, 0.484);
    (CI => CO) = (0.237, 0.285);
    (A => S) = (0.385, 0.438);
    (B => S) = (0.382, 0.437);
    (CI => S) = (0.243, 0.289);
  endspecify
endmodule
`endcelldefine
