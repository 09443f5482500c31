# the routed logic timed at one corner: worst setup and hold slack, d against ck1g56, clock port loads
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

puts "corner $::env(FLOW_CORNER)"
puts "setup_slack [format %.2f [worst_slack -max]]"
puts "hold_slack [format %.2f [worst_slack -min]]"

# d window: arrival at the port from ck1g56 rising, earliest and latest bit
report_checks -path_delay max -to [get_ports {d[*]}] -format end -group_path_count 16 -endpoint_path_count 1
report_checks -path_delay min -to [get_ports {d[*]}] -format end -group_path_count 16 -endpoint_path_count 1

# clock-tree input load on each clock port
report_net -digits 3 ck1g56
report_net -digits 3 ckword
