# Counter timing at one corner

# Final design
read_liberty $env(TIMING_LIBERTY)
read_verilog $env(TIMING_NETLIST)
link_design bobra_counter
read_spef $env(TIMING_SPEF)
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Derate by 5 percent
# Early paths run 5 percent faster and late paths 5 percent slower, on cells and on wires.
foreach derate_type {-cell_delay -net_delay} {
  set_timing_derate -early $derate_type 0.95
  set_timing_derate -late $derate_type 1.05
}

# Report
puts "corner $env(TIMING_CORNER)"
report_units
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
