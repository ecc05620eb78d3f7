# Combiner timing at one corner

# load one corner's Liberty, the routed netlist and its parasitics
foreach name {ELVOS_LIB ELVOS_NETLIST ELVOS_SPEF ELVOS_SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts "sta: missing $name"
        exit 1
    }
}
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(ELVOS_LIB)
read_verilog $::env(ELVOS_NETLIST)
link_design elvos_combiner
read_spef $::env(ELVOS_SPEF)

# constrain against the built tree
# The SPEF is read again after the SDC, because a load set after the SPEF is
# timed wrongly until then.
set ::clock_tree_built 1
read_sdc $::env(ELVOS_SDC)
read_spef $::env(ELVOS_SPEF)

# check that every endpoint is constrained
puts "check_setup:"
check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_checks -path_delay max -to [get_pins -hierarchical */RESET_B] -digits 3

# worst slacks in ns
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
set endpoints [llength [sta::endpoints]]
puts [format "endpoints = %d" $endpoints]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
exit 0
