// ux_clkbuf_4: clock buffer, drive 4
`timescale 1ns / 1ps
`celldefine
module ux_clkbuf_4 (
    input  A,
    output X,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);
    buf (X, A);
endmodule
`endcelldefine
