# Control logic constraints

# clocks
# clk is the radio's 16 MHz reference. The gain and enable bits come from a
# register bank at 50 MHz with no fixed phase to clk, which we model with a
# virtual clock.
create_clock -name clk -period 62.5 [get_ports clk]
create_clock -name gain_clock -period 20.0

set inputs [get_ports {en burst gain1 gain0 tx}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# register clock-to-output and wire on the way in
set_input_delay -clock gain_clock -max 4.0 $inputs
set_input_delay -clock gain_clock -min 0.5 $inputs

# switch drivers at the unit groups on the way out
# The static mode drives the outputs from en and the gain pins and the burst
# mode from the sequencer's registers, so each output has the same budget
# against both clocks.
set_output_delay -clock gain_clock -max 4.0 [all_outputs]
set_output_delay -clock gain_clock -min 0.0 [all_outputs]
set_output_delay -clock clk -max 4.0 -add_delay [all_outputs]
set_output_delay -clock clk -min 0.0 -add_delay [all_outputs]

# asynchronous crossings
# tx and the gain pins enter through two-flop synchronisers, whose first flops
# are there to sample them at any time.
set_false_path -from [get_ports {tx gain1 gain0}] \
  -to [get_pins {burst_sequencer.tx_sync[0]*/D burst_sequencer.gain_meta*/D}]

# A late or metastable sample of run in the gate latch at most gives a late or
# short first gated edge, and the release flops hold the sequencer in reset
# across it.
set_false_path -from [get_ports {en burst}] -to [get_pins clock_gate/GATE]

# The release flops are the sequencer's reset synchroniser, so run may clear
# and release them at any time against the gated clk.
set_false_path -from [get_ports {en burst}] -to [get_pins release_q*/RESET_B]

# The register bank never samples the outputs, so nothing launched on clk is
# timed against it.
set_false_path -from [get_clocks clk] -to [get_clocks gain_clock]

# The clk budget at the outputs is for the sequencer's registers, since the
# pins reach the outputs through gates already timed against gain_clock.
set_false_path -from [get_clocks gain_clock] -through [all_outputs] -to [get_clocks clk]
