# ------------------------------------------------------------------------------
# constraint.sdc   sequencer clock, port budgets and limits
# ------------------------------------------------------------------------------

set clk_period 1.25

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.05 [get_clocks CLK]
set_clock_uncertainty -hold  0.02 [get_clocks CLK]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set inputs [get_ports {RSTN MODE SRCH WE}]

# The macro's pins reach the sequencer through sg13g2_buf_1, the clock too, as
# in the transistor benches.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CLK RSTN MODE SRCH WE}]

# Each output drives one buffer of the sequencer's output stage. The load is
# that buffer's input capacitance at the fast corner plus 5 fF of wire.
set_load 0.008 [get_ports {PCS_S[*] PCC_S[0] PCC_S[1] PCC_S[2] VALID}]
set_load 0.008 [get_ports {PCC_S[3] PCC_S[4] FAST}]
set_load 0.009 [get_ports {WL_EN SL_EN}]
set_load 0.015 [get_ports {PRE_N EVAL}]
set_load 0.024 [get_ports {WR_EN SAE CLR}]

# ------------------------------------------------------------------------------
# Derates and limits
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_max_fanout     8   [current_design]
set_max_transition 0.3 [current_design]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Port delays count from the registers' mean clock arrival once the tree is
# built, and from the ideal edge before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# Inputs are launched by the same clock outside the macro, which spends 40% of
# the period before they reach the pins.
set_input_delay {*}$outside -max 0.50 $inputs
set_input_delay {*}$outside -min 0.10 $inputs

# Outputs must reach their buffers by mid-cycle.
set_output_delay {*}$outside -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay {*}$outside -min 0.00 [all_outputs]
