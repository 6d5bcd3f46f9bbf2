# Flecal transfer figures at a few codes
source [file join [file dirname [file normalize [info script]]] calmeasure.tcl]
namespace eval transfer {}

# Settled levels of each code, in rising code order: the mean of the last window of its samples
proc transfer::points {table {window 0.5e-6}} {
    set time [calmeasure::column $table time]
    set codes [calmeasure::column $table code]
    set columns {}
    foreach name {out_p out_n xdut.sum_p xdut.sum_n vcm} {
        lappend columns [calmeasure::column $table $name]
    }

    # samples of each code, skipping the edges between codes
    set samples [dict create]
    foreach code $codes index [lsearch -all $codes *] {
        if {abs($code - round($code)) > 1e-6} {
            continue
        }
        dict lappend samples [expr {round($code)}] $index
    }

    set points [dict create]
    foreach code [lsort -integer [dict keys $samples]] {
        set indices [dict get $samples $code]
        set stop [lindex $time [lindex $indices end]]
        if {$stop - [lindex $time [lindex $indices 0]] < 2.0 * $window} {
            error "code $code is held for less than [expr {2.0 * $window * 1e6}] us"
        }
        set sums {0.0 0.0 0.0 0.0 0.0}
        set count 0
        foreach index $indices {
            if {[lindex $time $index] < $stop - $window} {
                continue
            }
            set sums [lmap sum $sums column $columns {expr {$sum + [lindex $column $index]}}]
            incr count
        }
        if {$count < 10} {
            error "code $code has only $count samples in its last [expr {$window * 1e6}] us"
        }
        lassign [lmap sum $sums {expr {$sum / $count}}] out_p out_n sum_p sum_n vcm
        dict set points $code [dict create differential [expr {$out_p - $out_n}] \
            output_cm [expr {($out_p + $out_n) / 2.0}] sum_cm [expr {($sum_p + $sum_n) / 2.0}] vcm $vcm]
    }
    foreach code {0 4095} {
        if {![dict exists $points $code]} {
            error "the table has no code $code, so it has no end points"
        }
    }
    if {[dict size $points] < 3} {
        error "[dict size $points] codes are too few for an INL"
    }
    return $points
}

# End-point LSB in volts, and the signed INL of each code in that LSB
proc transfer::inl {points} {
    set zero [dict get $points 0 differential]
    set lsb [expr {([dict get $points 4095 differential] - $zero) / 4095.0}]
    if {!($lsb > 0.0)} {
        error "the output does not rise from code 0 to 4095 (LSB $lsb V)"
    }
    set profile [dict create]
    dict for {code point} $points {
        dict set profile $code [expr {([dict get $point differential] - $zero) / $lsb - $code}]
    }
    return [list $lsb $profile]
}

# Key and signed value of the largest magnitude in a dictionary
proc transfer::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to pick the worst from"
    }
    set worst_key ""
    set worst 0.0
    dict for {key value} $values {
        if {$worst_key eq "" || abs($value) > abs($worst)} {
            set worst_key $key
            set worst $value
        }
    }
    return [list $worst_key $worst]
}

# Common-mode offset of the outputs from vcm at each code, and the spread of both common modes
proc transfer::common_mode {points} {
    set offsets [dict create]
    set outputs {}
    set sums {}
    dict for {code point} $points {
        dict set offsets $code [expr {[dict get $point output_cm] - [dict get $point vcm]}]
        lappend outputs [dict get $point output_cm]
        lappend sums [dict get $point sum_cm]
    }
    return [dict create offsets $offsets \
        output_spread [expr {[tcl::mathfunc::max {*}$outputs] - [tcl::mathfunc::min {*}$outputs]}] \
        sum_spread [expr {[tcl::mathfunc::max {*}$sums] - [tcl::mathfunc::min {*}$sums]}]]
}

# Print the figures of one run of the transfer deck
proc transfer::report {path} {
    set points [points [calmeasure::read_table $path]]
    lassign [inl $points] lsb profile
    set common [common_mode $points]
    dict for {code point} $points {
        puts [format "transfer: code %4d, INL %+.3f LSB, output common mode %.2f mV, summing nodes %.3f mV" \
            $code [dict get $profile $code] [expr {[dict get $point output_cm] * 1e3}] [expr {[dict get $point sum_cm] * 1e3}]]
    }
    lassign [worst $profile] worst_code worst_inl
    lassign [worst [dict get $common offsets]] cm_code cm_offset
    puts [format "lsb_uv = %.3f" [expr {$lsb * 1e6}]]
    puts [format "inl_lsb = %.4f" [expr {abs($worst_inl)}]]
    puts [format "inl_signed_lsb = %.4f" $worst_inl]
    puts "inl_code = $worst_code"
    puts [format "output_cm_offset_mv = %.3f" [expr {$cm_offset * 1e3}]]
    puts [format "output_cm_spread_mv = %.4f" [expr {[dict get $common output_spread] * 1e3}]]
    puts [format "sum_cm_spread_uv = %.2f" [expr {[dict get $common sum_spread] * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "transfer: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {transfer::report [file join $env(SIGNOFF_DIR) transfer.txt]} message]} {
        puts stderr "transfer: $message"
        exit 1
    }
}
