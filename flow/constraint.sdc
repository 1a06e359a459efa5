# atrip_ctrl at 20 MHz

current_design atrip_ctrl

# The platform's config.mk reads clk_period by name for the period that ABC
# maps against, so the name must stay
set clk_period 50.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load at the block's edge
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs from the chip's logic on the same clock
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0.0 $inputs

# comp and conv change at any time and enter two-flop synchronisers, so they
# keep only the setup bound of the input delay above and have no hold check
set_false_path -hold -from [get_ports {comp conv}]

# Outputs into the level shifters and the chip's logic
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
