create_clock -name ref -period 10.0000 [get_ports {clk}]
