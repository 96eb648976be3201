create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
set_propagated_clock [all_clocks]
