# LOAD
read_liberty $::env(HULVAR_LIBERTY)
read_verilog $::env(HULVAR_NETLIST)
link_design hulvar_ctrl
read_spef $::env(HULVAR_SPEF)

# CONSTRAINTS
# The SDC's loads come after the first SPEF and are timed wrongly until it is read again.
set ::clock_tree_built 1
read_sdc $::env(HULVAR_SDC)
read_spef $::env(HULVAR_SPEF)

# The derate is set again so that the figures never lose it with an edit of the SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# an empty timing graph reports an infinite slack
foreach side {max min} {
    if {[worst_slack -$side] > 1e3} { error "no $side path was timed" }
}

puts "registers = [llength [all_registers -edge_triggered]]"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
