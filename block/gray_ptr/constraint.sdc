current_design gray_ptr

set wclk_period 5.0
set rclk_period 4.0
set io_fraction 0.2

create_clock -name wclk -period $wclk_period [get_ports wclk]
create_clock -name rclk -period $rclk_period [get_ports rclk]

# write side
set_input_delay [expr $wclk_period * $io_fraction] -clock wclk [get_ports {wrst_n winc}]
set_output_delay [expr $wclk_period * $io_fraction] -clock wclk [get_ports {wbin[*]}]

# read side
set_output_delay [expr $rclk_period * $io_fraction] -clock rclk [get_ports {rbin[*]}]

# The Gray bits are the only paths from wclk to rclk. The clocks are asynchronous, so
# we bound the skew between the bits to one rclk period and drop their hold checks.
set_max_delay $rclk_period -ignore_clock_latency -from [get_pins gray_reg*/CLK] -to [get_pins gray_sync*/D]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks rclk]
