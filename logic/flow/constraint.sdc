# ==============================================================================
# constraint.sdc   wake_sequencer timing at 50 MHz
# ==============================================================================

current_design wake_sequencer

set clk_period 20.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set data_inputs [get_ports {count[*] pd}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

set_input_delay  -clock clk -max 4.0 $data_inputs
set_input_delay  -clock clk -min 0.1 $data_inputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# ------------------------------------------------------------------------------
# Asynchronous power-down
# ------------------------------------------------------------------------------

# PD clears every register at once and its release passes the two-stage
# synchroniser, so it has no clock relation. Its delay to the clear pins and
# to BIAS_EN is only bounded by one period, and removal is not checked.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
