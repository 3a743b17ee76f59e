# netlist, constraints and parasitics at one corner
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design lo_cal
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# derate
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# derate as the timer holds it
write_sdc -no_timestamp $::env(DERATED_SDC)
puts "## derate"
set sdc [open $::env(DERATED_SDC)]
foreach line [split [read $sdc] "\n"] {
  if { [string match "set_timing_derate*" $line] } {
    puts $line
  }
}
close $sdc

puts "## annotation"
report_parasitic_annotation -report_unannotated

puts "## unconstrained"
check_setup -verbose -unconstrained_endpoints

foreach clock {clk_ref lo} {
  puts "## setup $clock"
  report_checks -path_delay max -to [get_clocks $clock] -format end \
    -group_path_count 100000 -endpoint_path_count 1 -digits 4
  puts "## hold $clock"
  report_checks -path_delay min -to [get_clocks $clock] -format end \
    -group_path_count 100000 -endpoint_path_count 1 -digits 4
}
puts "## end"
