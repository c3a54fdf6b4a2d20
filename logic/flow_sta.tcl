# kohstep controller timing at one corner

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "flow_sta: $name is not set"
        exit 1
    }
}
set corner $::env(FLOW_CORNER)

# Load the routed design with this corner's Liberty alone
puts "flow_sta: $corner corner, [file tail $::env(FLOW_LIBERTY)]"
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Write the worst paths for the record
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -digits 3 > $::env(FLOW_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -digits 3 >> $::env(FLOW_REPORT)

# Print the worst setup and hold slack
# Recovery falls under setup and removal under hold.
puts [format "setup_slack = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_slack = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]

# Count antenna violations and nets without wire
set antennas [check_antennas]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "flow_sta: net [$net getName] has no wire"
        incr unrouted
    }
}
puts "antenna_violations = $antennas"
puts "unrouted_nets = $unrouted"
