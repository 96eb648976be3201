# pq_ctrl constraints

set period 20.0
set io_share 0.2

create_clock -name ref_clk -period $period [get_ports ref_clk]
set_clock_uncertainty 0.1 [get_clocks ref_clk]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Time the inputs against the rising edge. rst_n, lockwin and refok are asynchronous and pass two
# flip-flops, so their delays only bound the wire to the first one.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {$period * $io_share}] -clock ref_clk $inputs
set_input_delay -min 0 -clock ref_clk $inputs

# fb8 and iqcmp move within a few hundred ps either side of the rising edge and are caught on the
# falling one. Their early bound is set before the edge to cover that.
set half_cycle [get_ports {fb8 iqcmp}]
set_input_delay -min [expr {-$period * $io_share}] -clock ref_clk $half_cycle

# The bandwidth calibration also samples fb8 on the rising edge, while the loop is open and fb8 is
# asynchronous. That first synchroniser stage is not timed, because a hold fix for the early bound
# above would delay fb8 by most of a cycle on the falling-edge paths as well.
set_false_path -from [get_ports fb8] -rise_to [get_clocks ref_clk]

# Time the outputs
set_output_delay -max [expr {$period * $io_share}] -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# Derate every delay by 5 %
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
