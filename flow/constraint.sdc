# Wake sequencer timing: the 50 MHz channel clock
current_design wake_sequencer

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay 4.0 -clock clk [get_ports {rst_n hold_cycles[*]}]
set_output_delay 4.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# wake and dir are asynchronous and enter through their two-flip-flop synchronisers
set_input_delay 0.0 -clock clk [get_ports {wake dir}]
set_false_path -from [get_ports {wake dir}]
