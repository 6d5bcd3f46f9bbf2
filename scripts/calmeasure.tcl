# Whole-circuit calibration figures
namespace eval calmeasure {
    variable codes {0 171 1365 2047 2048 2175 2176 2303 2304 2559 2560 2730 3071 3072 3924 4095}
    variable carries {7 2175 8 2303 9 2559 10 3071 11 2047}
}

# Read an ngspice wrdata table with vector names, one scale column
proc calmeasure::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regsub -all {v\(([^)]*)\)} [string trim $header] {\1}]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "$path: the first line names no vectors: '$header'"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set line_number 1
    while {[gets $channel line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != [llength $names]} {
            close $channel
            error "$path:$line_number: [llength $line] values for [llength $names] vectors"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                close $channel
                error "$path:$line_number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    close $channel
    if {[llength [dict get $table time]] == 0} {
        error "$path holds no samples"
    }
    return $table
}

proc calmeasure::column {table name} {
    if {![dict exists $table $name]} {
        error "the table has no vector $name"
    }
    return [dict get $table $name]
}

# Differential output and summing-node voltage of each code, from the last quarter of its window
proc calmeasure::levels {table vdd} {
    variable codes
    set threshold [expr {$vdd / 2.0}]
    set time [column $table time]
    set ready [column $table ready]
    set out_p [column $table out_p]
    set out_n [column $table out_n]
    set sum_p [column $table sum_p]
    set sum_n [column $table sum_n]
    set index_bits {}
    foreach bit {0 1 2 3 4} {
        lappend index_bits [column $table index$bit]
    }

    # group the samples by the index lines
    set windows [dict create]
    for {set sample 0} {$sample < [llength $time]} {incr sample} {
        if {[lindex $ready $sample] < $threshold} {
            continue
        }
        set index 0
        foreach bit {0 1 2 3 4} {
            if {[lindex $index_bits $bit $sample] > $threshold} {
                incr index [expr {1 << $bit}]
            }
        }
        if {$index < [llength $codes]} {
            dict lappend windows $index $sample
        }
    }

    set result [dict create]
    for {set index 0} {$index < [llength $codes]} {incr index} {
        if {![dict exists $windows $index]} {
            error "code [lindex $codes $index] (index $index) never appeared after ready"
        }
        set samples [dict get $windows $index]
        set start [lindex $time [lindex $samples 0]]
        set stop [lindex $time [lindex $samples end]]
        set from [expr {$stop - ($stop - $start) / 4.0}]
        set count 0
        set output 0.0
        set summing 0.0
        foreach sample $samples {
            if {[lindex $time $sample] < $from} {
                continue
            }
            set output [expr {$output + [lindex $out_p $sample] - [lindex $out_n $sample]}]
            set summing [expr {$summing + [lindex $sum_p $sample] - [lindex $sum_n $sample]}]
            incr count
        }
        if {$count < 3} {
            error "code [lindex $codes $index]: only $count samples in its settled window"
        }
        dict set result [lindex $codes $index] [list [expr {$output / $count}] [expr {$summing / $count}]]
    }
    return $result
}

# End-point LSB and the calibrated carry errors, in LSB
proc calmeasure::carry_errors {levels} {
    variable carries
    set zero [lindex [dict get $levels 0] 0]
    set full [lindex [dict get $levels 4095] 0]
    set lsb [expr {($full - $zero) / 4095.0}]
    if {$lsb <= 0.0} {
        error "the output does not rise from code 0 to 4095 (LSB $lsb V)"
    }
    set errors [dict create]
    foreach {bit below} $carries {
        set step [expr {[lindex [dict get $levels [expr {$below + 1}]] 0] - [lindex [dict get $levels $below] 0]}]
        dict set errors $bit [expr {$step / $lsb - 1.0}]
    }
    return [list $lsb $errors]
}

# Largest magnitude among the values of a dictionary
proc calmeasure::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to pick the worst from"
    }
    set worst 0.0
    dict for {key value} $values {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# Rising crossings of a threshold, by linear interpolation between samples
proc calmeasure::rising_edges {table name threshold} {
    set time [column $table time]
    set values [column $table $name]
    set edges {}
    for {set sample 1} {$sample < [llength $time]} {incr sample} {
        set before [lindex $values [expr {$sample - 1}]]
        set after [lindex $values $sample]
        if {$before < $threshold && $after >= $threshold} {
            set start [lindex $time [expr {$sample - 1}]]
            set stop [lindex $time $sample]
            lappend edges [expr {$start + ($threshold - $before) * ($stop - $start) / ($after - $before)}]
        }
    }
    return $edges
}

# Spread of the edges' phases within the clock period, in seconds
proc calmeasure::phase_spread {edges period} {
    if {[llength $edges] < 2} {
        error "[llength $edges] edges are too few to judge their timing"
    }
    set first [lindex $edges 0]
    set low 0.0
    set high 0.0
    foreach edge $edges {
        set phase [expr {fmod($edge - $first, $period)}]
        if {$phase > $period / 2.0} {
            set phase [expr {$phase - $period}]
        }
        set low [expr {min($low, $phase)}]
        set high [expr {max($high, $phase)}]
    }
    return [expr {$high - $low}]
}
