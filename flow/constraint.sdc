current_design stage_sequencer

# CLOCK
set period 200.0
create_clock -name phi1 -period $period [get_ports phi1]
set_input_transition 0.2 [all_inputs]

# DECISIONS
# The comparators latch at phi2 rising, 99 ns into the cycle, and settle by 102 ns.
set_input_delay -clock phi1 -max 102.0 [get_ports {dhi dlo}]
set_input_delay -clock phi1 -min 99.0 [get_ports {dhi dlo}]

# ASYNCHRONOUS PINS
# Both enter through their own synchronisers.
set_input_delay -clock phi1 0.0 [get_ports {test_mode reset_n}]
set_false_path -from [get_ports {test_mode reset_n}]

# OUTPUTS
# Every output settles before phi1 falls at 97 ns, where the stage samples.
set_output_delay -clock phi1 -max [expr {$period - 97.0}] [all_outputs]
set_output_delay -clock phi1 -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
