# ------------------------------------------------------------
# slack.tcl : routed slack of seq at each Liberty corner
# ------------------------------------------------------------

set results $::env(RESULTS_DIR)

# corners
define_corners slow fast
foreach corner {slow fast} {
    set key "[string toupper $corner]_LIB_FILES"
    foreach lib $::env($key) {
        read_liberty -corner $corner $lib
    }
}

# routed design
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}

# Constraint problems are printed so that the log shows an unclocked flop or
# an unconstrained endpoint beside the slack it would hide.
check_setup -verbose

# worst slack in seconds
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts "slack $corner setup = [sta::worst_slack_scene $scene max]"
    puts "slack $corner hold = [sta::worst_slack_scene $scene min]"
}

# worst paths
foreach corner {slow fast} {
    report_checks -path_delay min_max -corner $corner -format full_clock_expanded
}
