# Flow figures from reports
package require json

namespace eval figures {}

# A finite decimal number, as the tools print them
proc figures::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

proc figures::read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Routing violations left by the detailed router
# The router's metric and its marker report must agree, so that a stale or truncated file shows.
proc figures::route_violations {metrics_path report_path} {
    set metrics [json::json2dict [read_file $metrics_path]]
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "$metrics_path has no $key"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "$metrics_path gives $key as '$count'"
    }
    set markers [regexp -all -line {^\s*violation type:} [read_file $report_path]]
    if {$markers != $count} {
        error "$report_path lists $markers violations, the router's metric $count"
    }
    return $count
}

# Total power of each corner in a report_power section, in watts
proc figures::power_by_corner {text} {
    set found {}
    set corner ""
    foreach line [split $text "\n"] {
        if {[regexp {^Corner:\s+(\S+)\s*$} $line -> name]} {
            set corner $name
        } elseif {[regexp {^Total\s} $line]} {
            if {$corner eq ""} {
                error "power total with no corner: $line"
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 6 || ![is_number [lindex $fields 4]]} {
                error "unreadable power total: $line"
            }
            if {[dict exists $found $corner]} {
                error "two power totals for corner $corner"
            }
            dict set found $corner [lindex $fields 4]
            set corner ""
        }
    }
    return $found
}

# Largest total power over the named corners, in microwatts
proc figures::logic_power_uw {text corners} {
    set powers [power_by_corner $text]
    set worst ""
    foreach corner $corners {
        if {![dict exists $powers $corner]} {
            error "no power total for corner $corner"
        }
        set watts [dict get $powers $corner]
        if {$watts <= 0} {
            error "power of corner $corner is $watts W"
        }
        if {$worst eq "" || $watts > $worst} {
            set worst $watts
        }
    }
    if {$worst eq ""} {
        error "no corner named"
    }
    return [expr {$worst * 1e6}]
}

# Slacks printed by the timing session, each exactly once
proc figures::slacks {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^(setup_slack_ns|hold_slack_ns) = (.*)$} $line -> name value]} {
            if {![is_number $value]} {
                error "unreadable $name: '$value'"
            }
            if {[dict exists $found $name]} {
                error "$name printed twice"
            }
            dict set found $name $value
        }
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {![dict exists $found $name]} {
            error "no $name"
        }
    }
    return $found
}
