# Each clock port drives one ux_clkbuf_4, and that buffer drives every flop of its
# domain, so it is the whole clock tree. CTS would move the flops' CLK pins onto a tree
# of its own, which dont_touch refuses, so we keep both clocks out of CTS.
set_cts_config -skip_nets [get_nets {wclk rclk}]
