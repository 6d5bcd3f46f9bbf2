# Tests of the calibration figures
source [file join [file dirname [info script]] testing.tcl]
source [file join [file dirname [info script]] .. scripts calmeasure.tcl]

# Write a table in which each code sits at its ideal level plus an error in LSB
proc write_table {path errors {drop {}}} {
    set lsb 244e-6
    set names {time out_p out_n sum_p sum_n ready index0 index1 index2 index3 index4}
    set channel [open $path w]
    puts $channel [join [lmap name $names {expr {$name eq "time" ? $name : "v($name)"}}] " "]
    set time 0.0
    foreach index [concat 31 [lsearch -all $calmeasure::codes *]] {
        set code [expr {$index == 31 ? 2048 : [lindex $calmeasure::codes $index]}]
        set error [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        set differential [expr {($code - 2047.5 + $error) * $lsb}]
        for {set sample 0} {$sample < 12} {incr sample} {
            # the first samples of a window are still settling
            set settling [expr {$sample < 4 ? 0.01 : 0.0}]
            set row [list $time [expr {0.55 + $differential / 2.0 + $settling}] [expr {0.55 - $differential / 2.0}] \
                [expr {0.296 + 3e-6}] 0.296 [expr {$index == 31 ? 0.0 : 1.2}]]
            foreach bit {0 1 2 3 4} {
                lappend row [expr {($index >> $bit) & 1 ? 1.2 : 0.0}]
            }
            if {$index != $drop} {
                puts $channel [join $row " "]
            }
            set time [expr {$time + 1e-7}]
        }
    }
    close $channel
}

set folder [file join [pwd] build tests calmeasure]
file mkdir $folder
set table_path [file join $folder table.txt]

test "carry errors: known answer and sign" {
    write_table $table_path {2560 0.3 3072 -0.45}
    lassign [calmeasure::carry_errors [calmeasure::levels [calmeasure::read_table $table_path] 1.2]] lsb errors
    expect_near [expr {$lsb * 1e6}] 244.0 0.01
    expect_near [dict get $errors 9] 0.3 0.001
    expect_near [dict get $errors 10] -0.45 0.001
    expect_near [dict get $errors 7] 0.0 0.001
    expect_near [calmeasure::worst $errors] 0.45 0.001
}

test "carry errors: worst in the other order" {
    write_table $table_path {2560 -0.45 3072 0.3}
    lassign [calmeasure::carry_errors [calmeasure::levels [calmeasure::read_table $table_path] 1.2]] lsb errors
    expect_near [calmeasure::worst $errors] 0.45 0.001
    expect_near [calmeasure::worst {a 0.1 b -0.2}] 0.2 1e-9
    expect_near [calmeasure::worst {a -0.2 b 0.1}] 0.2 1e-9
}

test "summing-node voltage of a code" {
    write_table $table_path {}
    set levels [calmeasure::levels [calmeasure::read_table $table_path] 1.2]
    expect_near [expr {[lindex [dict get $levels 2048] 1] * 1e6}] 3.0 0.001
}

test "a missing table fails" {
    expect_error {calmeasure::read_table [file join $folder none.txt]}
}

test "a garbled number fails" {
    write_table $table_path {}
    set channel [open $table_path a]
    puts $channel "1e-3 0.5 0.5 0.3 0.3 1.2 0 0 0 0 x"
    close $channel
    expect_error {calmeasure::read_table $table_path}
}

test "a short row fails" {
    write_table $table_path {}
    set channel [open $table_path a]
    puts $channel "1e-3 0.5 0.5"
    close $channel
    expect_error {calmeasure::read_table $table_path}
}

test "a missing vector fails" {
    set channel [open $table_path w]
    puts $channel "time v(out_p)\n0 0.5\n1e-7 0.5"
    close $channel
    expect_error {calmeasure::levels [calmeasure::read_table $table_path] 1.2}
}

test "a code that never appears fails" {
    write_table $table_path {} 5
    expect_error {calmeasure::levels [calmeasure::read_table $table_path] 1.2}
}

test "a falling transfer curve fails" {
    write_table $table_path {0 5000}
    expect_error {calmeasure::carry_errors [calmeasure::levels [calmeasure::read_table $table_path] 1.2]}
}

# Write a strobe line that crosses 0.6 V at the given times, with 0.2 ns edges
proc write_strobe {path crossings} {
    set channel [open $path w]
    puts $channel "time l_strobe"
    puts $channel "0.0 0.0"
    foreach crossing $crossings {
        puts $channel "[expr {$crossing - 0.1e-9}] 0.0"
        puts $channel "[expr {$crossing + 0.1e-9}] 1.2"
        puts $channel "[expr {$crossing + 100e-9}] 1.2"
        puts $channel "[expr {$crossing + 100.2e-9}] 0.0"
    }
    close $channel
}

set strobe_path [file join $folder strobe.txt]

test "strobe edges: known times" {
    write_strobe $strobe_path {126.1e-9 2626.1e-9 5126.1e-9}
    set edges [calmeasure::rising_edges [calmeasure::read_table $strobe_path] l_strobe 0.6]
    expect_near [llength $edges] 3 0
    expect_near [expr {[lindex $edges 1] * 1e9}] 2626.1 0.001
}

test "strobe edges: phase spread, and its wrap at the period" {
    expect_near [expr {[calmeasure::phase_spread {126.1e-9 376.1e-9 627.6e-9 875.6e-9} 250e-9] * 1e9}] 2.0 1e-6
    expect_near [expr {[calmeasure::phase_spread {627.6e-9 376.1e-9 875.6e-9 126.1e-9} 250e-9] * 1e9}] 2.0 1e-6
    expect_near [expr {[calmeasure::phase_spread {250.0e-9 499.7e-9 1000.2e-9} 250e-9] * 1e9}] 0.5 1e-6
}

test "strobe edges: too few edges fail" {
    expect_error {calmeasure::phase_spread {126.1e-9} 250e-9}
    write_strobe $strobe_path {}
    expect_error {calmeasure::phase_spread [calmeasure::rising_edges [calmeasure::read_table $strobe_path] l_strobe 0.6] 250e-9}
    expect_error {calmeasure::rising_edges [calmeasure::read_table $strobe_path] l_store 0.6}
}

finish
