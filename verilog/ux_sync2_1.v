// ux_sync2_1: two-stage synchroniser, Q follows D two rising edges of CLK later
`timescale 1ns / 1ps
`celldefine
module ux_sync2_1 (
    input      CLK,
    input      D,
    output reg Q,
    inout      VPWR,
    inout      VGND,
    inout      VPB,
    inout      VNB
);
    reg Q1;

    always @(posedge CLK) begin
        Q1 <= D;
        Q <= Q1;
    end
endmodule
`endcelldefine
