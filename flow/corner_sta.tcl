# INPUTS
foreach name {CAL_CORNER CAL_LIBERTY CAL_ODB CAL_SPEF CAL_SDC CAL_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "corner_sta: $name is not set"
    }
}

# DESIGN
foreach liberty $::env(CAL_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(CAL_ODB)
read_spef $::env(CAL_SPEF)

# CONSTRAINTS
# The SDC sets port loads, which are timed wrongly until the SPEF is read
# again after them.
set ::clock_tree_built 1
source $::env(CAL_SDC)
read_spef $::env(CAL_SPEF)

# SLACKS
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {abs($value) > 1e6} {
        error "corner_sta: no constrained path at the $::env(CAL_CORNER) corner"
    }
}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# check_setup returns 1 when it finds nothing to report
if {![check_setup -verbose -unconstrained_endpoints]} {
    error "corner_sta: unclocked or unconstrained logic at the $::env(CAL_CORNER) corner"
}

# CORE AREA AND CELLS
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
set cells 0
foreach inst [$block getInsts] {
    set type [[$inst getMaster] getType]
    if {$type ne "CORE_SPACER" && $type ne "CORE_WELLTAP"} {
        incr cells
    }
}

set report [open $::env(CAL_REPORT) w]
puts $report "corner $::env(CAL_CORNER)"
puts $report [format "setup_slack_ns %.4f" $setup]
puts $report [format "hold_slack_ns %.4f" $hold]
puts $report [format "core_area_um2 %.2f" $area]
puts $report "cells $cells"
close $report
