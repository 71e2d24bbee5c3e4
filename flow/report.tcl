# =============================================================================
# report.tcl  Timing and antenna check of the routed sequencer
# =============================================================================
# Run by ORFS (make run RUN_SCRIPT=...), with RESULTS_DIR, MUDEX_SDC,
# SLOW_LIB_FILES and FAST_LIB_FILES set. It times the final layout
# with the flow's extracted parasitics at the slow and fast corners, under the
# SDC's 5% derate, and prints the lines that scripts/flow_report.py reads.

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

# Parasitics first, so that the SDC's port budgets count from the timed tree;
# again after it, as its set_load is only timed after a fresh read.
set spef $::env(RESULTS_DIR)/6_final.spef
foreach corner {slow fast} { read_spef -corner $corner $spef }
set ::clock_tree_built 1
read_sdc $::env(MUDEX_SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast} { read_spef -corner $corner $spef }

puts "== check_setup"
check_setup -verbose
# The constraints as timed, with their derates
set sdc $::env(RESULTS_DIR)/7_report.sdc
write_sdc -no_timestamp $sdc
puts "== derate"
set handle [open $sdc]
foreach line [split [read $handle] "\n"] {
    if {[string match "set_timing_derate*" $line]} { puts $line }
}
close $handle

foreach corner {slow fast} {
    puts "== paths $corner"
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
    puts "== slack $corner"
    foreach side {max min} {
        puts "worst slack $side $corner = [format %.4f [worst_slack -$side -corner $corner]]"
    }
}

puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "== antennas"
set nets [check_antennas -verbose]
puts "antenna violations = $nets"
