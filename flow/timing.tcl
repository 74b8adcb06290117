# Timing of the routed sar_cal at one corner

foreach name {HUNPEAK_ODB HUNPEAK_SPEF HUNPEAK_LIB HUNPEAK_SDC HUNPEAK_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "error: $name is not set"
        exit 1
    }
}
foreach name {HUNPEAK_ODB HUNPEAK_SPEF HUNPEAK_LIB HUNPEAK_SDC} {
    if {![file readable $::env($name)]} {
        puts "error: $::env($name) is missing"
        exit 1
    }
}

# Load the layout with this corner's Liberty alone
read_db $::env(HUNPEAK_ODB)
read_liberty $::env(HUNPEAK_LIB)
set ::clock_tree_built 1
source $::env(HUNPEAK_SDC)
read_spef $::env(HUNPEAK_SPEF)

# Report the worst paths and the figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators
set corner $::env(HUNPEAK_CORNER)
puts "corner $corner setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "corner $corner hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
