# lakra_ctrl constraints: 50 MHz count clock (20 ns).
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
# start and rst_n come from the hub's logic in the same clock domain, 20% of the period
set_input_delay 4.0 -clock clk [get_ports {start rst_n}]
# cmp is the comparator's asynchronous output and enable the hub's asynchronous power request:
# each enters through a two-flop synchroniser (sync1, sync2 and esync1, esync2 in lakra_ctrl),
# so no path from either is timed.
set_false_path -from [get_ports {cmp enable}]
set_output_delay 4.0 -clock clk [get_ports {en ready ramp_rst code[*] valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.005 [all_outputs]
