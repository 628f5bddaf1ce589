// Gray-code pointer crossing from wclk into rclk. A 4-bit binary counter in wclk
// advances on winc, registered first, and its Gray code is registered so that exactly one
// bit changes per step. Each Gray bit crosses into rclk through its own two-stage
// synchroniser, and the synchronised code is converted back to binary and registered in rclk.

module gray_ptr (
    input        wclk,
    input        wrst_n,
    input        winc,
    output [3:0] wbin,
    input        rclk,
    output [3:0] rbin
);
    wire wclk_buf;
    wire rclk_buf;

    // clock buffers
    ux_clkbuf_4 wclk_drv (.A(wclk), .X(wclk_buf));
    ux_clkbuf_4 rclk_drv (.A(rclk), .X(rclk_buf));

    // winc registered on wclk
    wire winc_q;

    ux_dff_c2mos_1 winc_reg (.CLK(wclk_buf), .D(winc), .Q(winc_q));

    // write pointer, kit flops with reset; bit 0 toggles through our inverter
    reg  [3:0] count;
    wire       count0_n;

    ux_inv_1 count0_inv (.A(count[0]), .Y(count0_n));

    always @(posedge wclk_buf or negedge wrst_n)
        if (!wrst_n)
            count <= 4'd0;
        else if (winc_q)
            count <= {count[3:1] + {2'd0, count[0]}, count0_n};

    // output drivers
    ux_buf_2 wbin_drv0 (.A(count[0]), .X(wbin[0]));
    ux_buf_2 wbin_drv1 (.A(count[1]), .X(wbin[1]));
    ux_buf_2 wbin_drv2 (.A(count[2]), .X(wbin[2]));
    ux_buf_2 wbin_drv3 (.A(count[3]), .X(wbin[3]));

    // Gray register
    wire [3:0] gray_d = count ^ (count >> 1);
    wire [3:0] gray_q;

    ux_dff_tg_1 gray_reg0 (.CLK(wclk_buf), .D(gray_d[0]), .Q(gray_q[0]));
    ux_dff_tg_1 gray_reg1 (.CLK(wclk_buf), .D(gray_d[1]), .Q(gray_q[1]));
    ux_dff_tg_1 gray_reg2 (.CLK(wclk_buf), .D(gray_d[2]), .Q(gray_q[2]));
    ux_dff_tg_1 gray_reg3 (.CLK(wclk_buf), .D(gray_d[3]), .Q(gray_q[3]));

    // crossing into rclk
    wire [3:0] gray_sync;

    ux_sync2_1 gray_sync0 (.CLK(rclk_buf), .D(gray_q[0]), .Q(gray_sync[0]));
    ux_sync2_1 gray_sync1 (.CLK(rclk_buf), .D(gray_q[1]), .Q(gray_sync[1]));
    ux_sync2_1 gray_sync2 (.CLK(rclk_buf), .D(gray_q[2]), .Q(gray_sync[2]));
    ux_sync2_1 gray_sync3 (.CLK(rclk_buf), .D(gray_q[3]), .Q(gray_sync[3]));

    // Gray to binary, registered in rclk
    wire [3:0] bin_d;

    assign bin_d[3] = gray_sync[3];
    assign bin_d[2] = bin_d[3] ^ gray_sync[2];
    assign bin_d[1] = bin_d[2] ^ gray_sync[1];
    assign bin_d[0] = bin_d[1] ^ gray_sync[0];

    ux_dff_hard_1 bin_reg0 (.CLK(rclk_buf), .D(bin_d[0]), .Q(rbin[0]));
    ux_dff_hard_1 bin_reg1 (.CLK(rclk_buf), .D(bin_d[1]), .Q(rbin[1]));
    ux_dff_hard_1 bin_reg2 (.CLK(rclk_buf), .D(bin_d[2]), .Q(rbin[2]));
    ux_dff_hard_1 bin_reg3 (.CLK(rclk_buf), .D(bin_d[3]), .Q(rbin[3]));
endmodule
