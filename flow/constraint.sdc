# ------------------------------------------------------------------------------
# constraint.sdc      Timing constraints of the search
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design sar

# ---- clock
set clk_period 30517.578
set io_share   0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- drive and load
set inputs  [get_ports {en ready cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# ---- port budgets from the mean clock arrival
# Every port gets a fifth of the period. ready is synchronised and cmp is
# sampled long after the comparator settles, so both have far more in fact.
# en is asynchronous to clk, but it keeps the same budget so that the
# recovery and removal of its synchroniser pair are still timed.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$io_share * $clk_period}] $inputs
set_input_delay  {*}$outside -min 0.0                              $inputs
set_output_delay {*}$outside -max [expr {$io_share * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0                              $outputs
