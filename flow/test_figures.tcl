# Tests of the flow figures
set here [file dirname [info script]]
source [file join $here .. tests testing.tcl]
source [file join $here figures.tcl]

set folder [file join [file normalize [file join $here ..]] build tests flow_figures]
file mkdir $folder

proc write {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write the router's metric and a marker report of the given sizes
proc route_files {metric markers} {
    set report ""
    for {set marker 0} {$marker < $markers} {incr marker} {
        append report "  violation type: Short\n    srcs: net$marker net[expr {$marker + 1}]\n"
        append report "    bbox = ( 1.2, 3.4 ) - ( 1.5, 3.6 ) on Layer Metal2\n"
    }
    set metrics [write route.json "{\n  \"detailedroute__route__drc_errors__iter:0\": 328,\n  \"detailedroute__route__drc_errors\": $metric\n}\n"]
    return [list $metrics [write route_drc.rpt $report]]
}

proc power_table {corner internal switching leakage total} {
    return [join [list "Corner: $corner" \
        "Group                  Internal  Switching    Leakage      Total" \
        "                          Power      Power      Power      Power (Watts)" \
        "----------------------------------------------------------------" \
        "Sequential             2.97e-05   3.53e-08   3.75e-07   3.01e-05  61.1%" \
        "----------------------------------------------------------------" \
        "Total                  $internal   $switching   $leakage   $total 100.0%" \
        "                          83.8%      13.8%       2.4%"] "\n"]
}

test "route violations: clean route and a known count" {
    expect_near [figures::route_violations {*}[route_files 0 0]] 0 0
    expect_near [figures::route_violations {*}[route_files 3 3]] 3 0
}

test "route violations: metric and report disagree, missing or garbled" {
    expect_error {figures::route_violations {*}[route_files 0 2]}
    expect_error {figures::route_violations {*}[route_files 2 0]}
    lassign [route_files 0 0] metrics report
    expect_error {figures::route_violations $metrics [file join $::folder absent.rpt]}
    expect_error {figures::route_violations [write route.json "{\"finish__power__total\": 1e-5}"] $report}
    expect_error {figures::route_violations [write route.json "{\"detailedroute__route__drc_errors\": \"many\"}"] $report}
    expect_error {figures::route_violations [write route.json "\{\"detailedroute__route__drc_errors\": "] $report}
}

test "logic power: known answer in microwatts" {
    set text [power_table slow 4.13e-05 6.80e-06 1.18e-06 4.93e-05]\n[power_table fast 6.35e-05 1.02e-05 6.56e-07 7.43e-05]
    expect_near [figures::logic_power_uw $text {slow fast}] 74.3 1e-6
    expect_near [figures::logic_power_uw $text {slow}] 49.3 1e-6
}

test "logic power: the larger corner in either order" {
    set low [power_table slow 1.0e-05 1.0e-06 1.0e-07 2.0e-05]
    set high [power_table fast 3.0e-05 1.0e-06 1.0e-07 3.5e-05]
    expect_near [figures::logic_power_uw $low\n$high {slow fast}] 35.0 1e-6
    set low [power_table fast 1.0e-05 1.0e-06 1.0e-07 2.0e-05]
    set high [power_table slow 3.0e-05 1.0e-06 1.0e-07 3.5e-05]
    expect_near [figures::logic_power_uw $low\n$high {slow fast}] 35.0 1e-6
}

test "logic power: missing corner, garbled total or repeated corner" {
    set slow [power_table slow 4.13e-05 6.80e-06 1.18e-06 4.93e-05]
    expect_error {figures::logic_power_uw $slow {slow fast}}
    expect_error {figures::logic_power_uw [power_table slow 4.13e-05 6.80e-06 1.18e-06 nan] {slow}}
    expect_error {figures::logic_power_uw [power_table slow 4.13e-05 6.80e-06 1.18e-06 0.0] {slow}}
    expect_error {figures::logic_power_uw $slow\n$slow {slow}}
    expect_error {figures::logic_power_uw "Total 1e-5 1e-6 1e-7 2e-5 100.0%" {slow}}
    expect_error {figures::logic_power_uw "" {slow}}
}

test "slacks: known answer with signs" {
    set slacks [figures::slacks "Startpoint: rst_n\nsetup_slack_ns = 6.9356\nhold_slack_ns = -0.0420\n"]
    expect_near [dict get $slacks setup_slack_ns] 6.9356 1e-9
    expect_near [dict get $slacks hold_slack_ns] -0.042 1e-9
}

test "slacks: missing, repeated or garbled" {
    expect_error {figures::slacks "setup_slack_ns = 6.9\n"}
    expect_error {figures::slacks "setup_slack_ns = 6.9\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n"}
    expect_error {figures::slacks "setup_slack_ns = INF\nhold_slack_ns = 0.1\n"}
    expect_error {figures::slacks ""}
}

finish
