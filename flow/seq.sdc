# =============================================================================
# seq.sdc  Timing constraints of the sequencer, 10 MHz
# =============================================================================
# Read by the flow at synthesis, again once the clock tree is built, and by
# flow/report.tcl on the routed layout at the slow and fast corners.

current_design seq

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set async [get_ports {en rst_n tuned}]
set_input_delay {*}$outside -max 2.0 $async
set_input_delay {*}$outside -min 0.0 $async
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en, rst_n and tuned are asynchronous: en reaches the clock gate's latch, the
# first stage of its synchroniser, and the resets; tuned reaches the first
# stage of its synchroniser. Each keeps a bound of a tenth of the period and
# no hold or removal check.
set_max_delay -ignore_clock_latency 10.0 -from $async
set_false_path -hold -from $async
