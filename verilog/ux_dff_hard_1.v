// ux_dff_hard_1: rising-edge D flip-flop, hardened slave
`timescale 1ns / 1ps
`celldefine
module ux_dff_hard_1 (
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
