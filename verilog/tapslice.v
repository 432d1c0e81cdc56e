// tapslice model, written by the switchslice crate; it has no function
`timescale 1ns / 1ps
`celldefine
module tapslice (VGND, VPWR);
  inout VGND;
  inout VPWR;
endmodule
`endcelldefine
