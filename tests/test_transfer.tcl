# Tests of the transfer figures
source [file join [file dirname [info script]] testing.tcl]
source [file join [file dirname [info script]] .. scripts transfer.tcl]

# Write a transfer waveform in which each code settles to its ideal level plus an error in LSB
# and the outputs' common mode to vcm plus a shift
proc write_points {path errors {common {}} {codes {0 1024 2048 3072 4095}} {hold 2e-6}} {
    set lsb 244e-6
    set channel [open $path w]
    puts $channel "time code v(out_p) v(out_n) v(xdut.sum_p) v(xdut.sum_n) v(vcm)"
    set time 0.0
    foreach code $codes {
        set error [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        set shift [expr {[dict exists $common $code] ? [dict get $common $code] : 0.0}]
        set differential [expr {($code - 2047.5 + $error) * $lsb}]
        for {set sample 0} {$sample < round($hold / 10e-9)} {incr sample} {
            # the first microsecond of a code is still settling
            set settling [expr {$sample < 100 ? 0.01 : 0.0}]
            puts $channel [join [list $time $code [expr {0.55 + $shift + $differential / 2.0 + $settling}] \
                [expr {0.55 + $shift - $differential / 2.0}] [expr {0.3 + $shift / 2.0}] [expr {0.3 + $shift / 2.0}] 0.55] " "]
            set time [expr {$time + 10e-9}]
        }

        # one sample on the edge to the next code
        puts $channel [join [list $time [expr {$code + 0.5}] 0.0 0.0 0.0 0.0 0.55] " "]
        set time [expr {$time + 10e-9}]
    }
    close $channel
}

proc figures {path} {
    set points [transfer::points [calmeasure::read_table $path]]
    lassign [transfer::inl $points] lsb profile
    return [list $lsb $profile [transfer::common_mode $points]]
}

set folder [file join [pwd] build tests transfer]
file mkdir $folder
set path [file join $folder transfer.txt]

test "end-point INL: known answer and sign" {
    write_points $path {1024 0.3 3072 -0.45}
    lassign [figures $path] lsb profile
    expect_near [expr {$lsb * 1e6}] 244.0 0.01
    expect_near [dict get $profile 1024] 0.3 1e-6
    expect_near [dict get $profile 3072] -0.45 1e-6
    expect_near [dict get $profile 2048] 0.0 1e-6
    lassign [transfer::worst $profile] code value
    expect_near $code 3072 0
    expect_near $value -0.45 1e-6
}

test "end-point INL: worst in the other order" {
    write_points $path {1024 -0.45 3072 0.3}
    lassign [figures $path] lsb profile
    lassign [transfer::worst $profile] code value
    expect_near $code 1024 0
    expect_near $value -0.45 1e-6
    lassign [transfer::worst {a 0.2 b -0.1}] key value
    expect_near $value 0.2 1e-9
    lassign [transfer::worst {a -0.1 b 0.2}] key value
    expect_near $value 0.2 1e-9
}

test "INL is taken from the end points, not the ideal line" {
    write_points $path {0 0.5 4095 -0.5}
    lassign [figures $path] lsb profile
    expect_near [expr {$lsb * 1e6}] [expr {244.0 * 4094.0 / 4095.0}] 0.001
    expect_near [dict get $profile 1024] [expr {-1023.5 / 4094.0}] 1e-6
    expect_near [dict get $profile 3072] [expr {1024.5 / 4094.0}] 1e-6
    expect_near [dict get $profile 0] 0.0 1e-9
}

test "common mode: offset from vcm and spread, both signs" {
    write_points $path {} {0 0.0206 1024 0.0214 2048 0.0221 3072 0.0214 4095 0.0206}
    lassign [figures $path] lsb profile common
    lassign [transfer::worst [dict get $common offsets]] code offset
    expect_near $code 2048 0
    expect_near [expr {$offset * 1e3}] 22.1 1e-6
    expect_near [expr {[dict get $common output_spread] * 1e3}] 1.5 1e-6
    expect_near [expr {[dict get $common sum_spread] * 1e3}] 0.75 1e-6
    write_points $path {} {0 -0.003 1024 -0.001 2048 0.001 3072 0.0 4095 0.0}
    lassign [figures $path] lsb profile common
    lassign [transfer::worst [dict get $common offsets]] code offset
    expect_near [expr {$offset * 1e3}] -3.0 1e-6
    expect_near [expr {[dict get $common output_spread] * 1e3}] 4.0 1e-6
}

test "a missing or garbled table fails" {
    expect_error {figures [file join $folder none.txt]}
    write_points $path {}
    set channel [open $path a]
    puts $channel "1e-5 4095 0.8 garbled 0.3 0.3 0.55"
    close $channel
    expect_error {figures $path}
    set channel [open $path w]
    puts $channel "time code v(out_p) v(out_n) v(xdut.sum_p) v(vcm)"
    puts $channel "0 0 0.3 0.8 0.3 0.55"
    close $channel
    expect_error {figures $path}
}

test "a table without its end points or with a falling output fails" {
    write_points $path {} {} {0 1024 2048 3072}
    expect_error {figures $path}
    write_points $path {} {} {0 4095}
    expect_error {figures $path}
    write_points $path {0 5000}
    expect_error {figures $path}
    write_points $path {} {} {0 2048 4095} 0.6e-6
    expect_error {figures $path}
}

finish
