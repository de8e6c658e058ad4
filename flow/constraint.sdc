# Gain decoder constraints
# The decoder has no clock of its own. We assume that the gain and enable bits
# come from a register bank at 50 MHz and time it against a virtual clock.
create_clock -period 20.0 -name gain_clock

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# register clock-to-output and wire on the way in
set_input_delay -clock gain_clock -max 4.0 [all_inputs]
set_input_delay -clock gain_clock -min 0.5 [all_inputs]

# switch drivers at the unit groups on the way out
set_output_delay -clock gain_clock -max 4.0 [all_outputs]
set_output_delay -clock gain_clock -min 0.0 [all_outputs]
