# Final timing and routing of the controller

# Read the final database at one corner
# The kit gives OpenRCX one rule set, so both corners read the flow's nominal
# SPEF, and the derate below covers the wires too.
read_liberty $::env(REPORT_LIBERTY)
read_db $::env(REPORT_RESULTS)/6_final.odb
read_sdc $::env(REPORT_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(REPORT_RESULTS)/6_final.spef

# Apply the 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Print the worst slack of each check
# The timer returns about 1e30 where nothing is constrained, which must not
# read as a large slack.
proc slack_figure {check} {
    set slack [sta::worst_slack $check]
    if {abs($slack) > 1e20} {
        error "no constrained path for worst_slack $check"
    }
    return [format %.4f $slack]
}
puts "setup_slack_ns = [slack_figure -max]"
puts "hold_slack_ns = [slack_figure -min]"

# Count the router's markers
# A database that never saw the detailed router has no DRC category, which
# must not read as a clean route.
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    error "6_final.odb holds no DRC markers of the detailed router"
}
puts "drc_markers = [$category getMarkerCount]"

# Count antenna violations afresh
puts "antenna_nets = [check_antennas]"

# Count signal nets without wires
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted_nets = $unrouted"
