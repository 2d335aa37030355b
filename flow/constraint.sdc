# fcf_ctrl timing constraints

current_design fcf_ctrl

# Clock
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and wire by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Input drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Mode and code inputs
# They are held while the logic runs, but are still timed as ordinary
# inputs so that a tester may change them between frames.
set_input_delay -clock clk -max 2.0 [get_ports {trim load coarse_in[*] fine_in[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {trim load coarse_in[*] fine_in[*]}]

# The comparator's decision settles about 1 ns after the strobe edge, which
# itself leaves a register, so 2 ns covers the strobe and the comparator.
set_input_delay -clock clk -max 2.0 [get_ports dec]
set_input_delay -clock clk -min 1.0 [get_ports dec]

# rst_n comes from the camera off this clock and only clears the reset synchroniser.
# The synchronised release into every other flop is timed for recovery and removal.
set_false_path -from [get_ports rst_n]

# Outputs into the analog switch drivers
# The drivers sample nothing. The 2 ns leaves room for their own delay and
# the line into the core, and the -min of 0 keeps each change after the edge.
# Each output sees one driver inverter and about 15 fF of line.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
