# Sequencer OpenROAD flow
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow figures.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Print the end of a log after a failure
proc fail_with_log {message log} {
    if {[file isfile $log]} {
        set lines [split [string trimright [figures::read_file $log]] "\n"]
        puts stderr [join [lrange $lines end-30 end] "\n"]
    }
    fail $message
}

# Check the tools
if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not name an OpenROAD-flow-scripts flow folder"
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is missing on this machine"
    }
}

# Start from an empty folder
set work [file join $root build flow]
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

# Run the stock stages
foreach stage {synth floorplan place cts route finish} {
    puts "flow: $stage"
    if {[catch {exec {*}$make $stage >>& $log} message]} {
        fail_with_log "$stage failed, see $log" $log
    }
}
set results [file join $work results ihp-sg13g2 flecal_seq base]
set reports [file join $work reports ihp-sg13g2 flecal_seq base]
set logs [file join $work logs ihp-sg13g2 flecal_seq base]
foreach name {6_final.odb 6_final.gds} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# Read the kit's files as the flow used them
set kit {}
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES print-RCX_RULES 2>@1} output]} {
    fail "can't read the flow's variables: $output"
}
foreach line [split $output "\n"] {
    if {[regexp {^(SLOW_LIB_FILES|FAST_LIB_FILES|RCX_RULES): (.*)$} $line -> name value]} {
        dict set kit $name [string trim $value]
    }
}
foreach name {SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES} {
    if {![dict exists $kit $name] || [llength [dict get $kit $name]] != 1} {
        fail "the flow's $name is not one file"
    }
}

# Time each corner alone on the routed design
# The flow's RC rules have one corner. The slow corner takes them 11% up and the fast one 11% down, which is
# where the sign-off timing puts its RC corners for this kit.
set figures {}
foreach {corner lib rc} [list slow [dict get $kit SLOW_LIB_FILES] 1.11 fast [dict get $kit FAST_LIB_FILES] 0.89] {
    puts "flow: timing at $corner"
    set folder [file join $work timing $corner]
    file mkdir $folder
    array set env [list FLECAL_ODB [file join $results 6_final.odb] FLECAL_LIB $lib \
        FLECAL_SDC [file join $root flow constraint.sdc] FLECAL_RULES [dict get $kit RCX_RULES] \
        FLECAL_RC $rc FLECAL_OUT $folder]
    set session_log [file join $folder timing.log]
    if {[catch {exec openroad -exit -no_init -threads 2 [file join $root flow timing.tcl] > $session_log 2>@1}]} {
        fail_with_log "timing at $corner failed, see $session_log" $session_log
    }
    if {[catch {figures::slacks [figures::read_file $session_log]} slacks]} {
        fail "timing at $corner: $slacks"
    }
    dict set figures setup_slack_${corner}_ns [dict get $slacks setup_slack_ns]
    dict set figures hold_slack_${corner}_ns [dict get $slacks hold_slack_ns]
}

# Read the routing violations and the power
if {[catch {figures::route_violations [file join $logs 5_2_route.json] [file join $reports 5_route_drc.rpt]} count]} {
    fail $count
}
if {[catch {figures::logic_power_uw [figures::read_file [file join $reports 6_finish.rpt]] {slow fast}} power]} {
    fail $power
}
set metrics [json::json2dict [figures::read_file [file join $logs 6_report.json]]]
if {![dict exists $metrics finish__design__die__area]} {
    fail "the final metrics give no die area"
}

# Print the figures
puts "route_violations = $count"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts [format "%s_slack_%s_ns = %.3f" $check $corner [dict get $figures ${check}_slack_${corner}_ns]]
    }
}
puts [format "logic_power_uw = %.1f" $power]
puts [format "die_area_um2 = %.0f" [dict get $metrics finish__design__die__area]]
