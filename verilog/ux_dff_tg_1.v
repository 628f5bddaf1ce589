// ux_dff_tg_1: rising-edge D flip-flop
`timescale 1ns / 1ps
`celldefine
module ux_dff_tg_1 (
    input      CLK,
    input      D,
    output reg Q,
    inout      VPWR,
    inout      VGND,
    inout      VPB,
    inout      VNB
);
    always @(posedge CLK) Q <= D;
endmodule
`endcelldefine
