# Timing bus clock, 50 MHz
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_max_fanout 8 [current_design]

# Inputs are launched on the same edge by the timing bus (PERIOD, DOUT) or by the tester, which we
# allow half a cycle. RST_N is released through the sequencer's own synchroniser.
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Every output must settle within 4 ns of its clock edge, a fifth of a cycle, so that INJ and ISTEP stay
# close to the 20 ns grid.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 16.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
