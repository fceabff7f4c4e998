# ==============================================================================
# godet_cal.sdc -- constraints of the calibration sequencer
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 30517.578

create_clock -name CLK32K -period $period [get_ports CLK32K]
set_clock_uncertainty -setup 0.2  [get_clocks CLK32K]
set_clock_uncertainty -hold  0.05 [get_clocks CLK32K]

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Budgets count from the mean arrival at the registers once the tree is built.
# CMP_OUT follows the comparator's strobe, which the falling edge launches,
# so its late budget starts half a period after the rising edge.
set outside [at_mean_arrival CLK32K]
set_input_delay  {*}$outside -max 1000 [get_ports {RST_N EN}]
set_input_delay  {*}$outside -max [expr {$period / 2 + 1000}] [get_ports CMP_OUT]
set_input_delay  {*}$outside -min 0 [get_ports {RST_N EN CMP_OUT}]
set_output_delay {*}$outside -max 1000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
