# Tests of the model parameter arithmetic
source [file join [file dirname [info script]] testing.tcl]
source [file join [file dirname [info script]] .. model parameters.tcl]

set cases [file join [file dirname [info script]] cases]
set folder [file join [pwd] build tests parameters]
file mkdir $folder

# Printed values of the ladder deck for a linear ladder, as ngspice would print them
proc ladder_values {legs series rf} {
    set level $parameters::sum_level
    set high [expr {$level + $parameters::ladder_step}]
    set values [dict create rf_current_p [expr {($parameters::vcm - $level) / $rf}] \
        rf_current_n [expr {($parameters::vcm - $level) / $rf}]]
    foreach pair [parameters::ladder_pairs] {
        lassign $pair first second
        foreach point {base step_p step_n} level_p [list $level $high $level] level_n [list $level $level $high] {
            set ends [lrepeat 13 off]
            lset ends $first $level_p
            lset ends $second $level_n
            set currents [parameters::ladder_currents $legs $series $ends]
            dict set values pair_${first}_${second}_${point}_p [lindex $currents $first]
            dict set values pair_${first}_${second}_${point}_n [lindex $currents $second]
        }
    }
    foreach point {base step} end [list $level $high] {
        set ends [lrepeat 13 off]
        lset ends 11 $end
        dict set values msb_$point [lindex [parameters::ladder_currents $legs $series $ends] 11]
    }
    set currents [parameters::ladder_currents $legs $series [lrepeat 13 $level]]
    set total [tcl::mathop::+ {*}$currents]
    dict set values spread_base_p 0.0
    dict set values spread_base_n $total
    foreach leg [lsearch -all $currents *] current $currents {
        dict set values spread_${leg}_p $current
        dict set values spread_${leg}_n [expr {$total - $current}]
    }
    return $values
}

# Sub-ladder values for binary legs of a unit current
proc subladder_values {unit} {
    set currents {}
    for {set leg 0} {$leg <= 9} {incr leg} {
        lappend currents [expr {$unit * 2 ** $leg}]
    }
    set total [expr {[tcl::mathop::+ {*}$currents] + $unit}]
    set values [dict create sub_base_p 0.0 sub_base_n $total]
    foreach leg [lsearch -all $currents *] current $currents {
        dict set values sub_${leg}_p $current
        dict set values sub_${leg}_n [expr {$total - $current}]
    }
    return $values
}

# A known ladder with unequal units
set legs {}
set series {}
for {set leg 0} {$leg <= 12} {incr leg} {
    lappend legs [expr {41600.0 * (1.0 + 0.003 * sin($leg + 1.0))}]
}
for {set node 0} {$node <= 10} {incr node} {
    lappend series [expr {20800.0 * (1.0 + 0.002 * cos($node + 2.0))}]
}

test "ideal R-2R ladder carries binary currents" {
    set currents [parameters::ladder_currents [lrepeat 13 2.0] [lrepeat 11 1.0] [lrepeat 13 1.0]]
    expect_near [lindex $currents 11] 0.5 1e-12
    expect_near [lindex $currents 10] 0.25 1e-12
    expect_near [lindex $currents 0] [expr {0.5 / 2048}] 1e-12
    expect_near [lindex $currents 12] [expr {0.5 / 2048}] 1e-12
}

test "ladder identification gives back a known network" {
    set result [parameters::ladder_identify [ladder_values $legs $series 34700.0]]
    foreach got [dict get $result legs] want $legs {
        expect_near [expr {$got / $want}] 1.0 1e-6
    }
    foreach got [dict get $result series] want $series {
        expect_near [expr {$got / $want}] 1.0 1e-6
    }
    expect_near [dict get $result rf_p] 34700.0 1e-6
    expect_near [dict get $result rebuild] 0.0 1e-9
}

test "a leg current off by a factor of 2 fails" {
    set values [ladder_values $legs $series 34700.0]
    dict set values spread_5_p [expr {2.0 * [dict get $values spread_5_p]}]
    dict set values spread_5_n [expr {[dict get $values spread_base_n] - [dict get $values spread_5_p]}]
    expect_error {parameters::ladder_identify $values}
}

test "a series resistor twice its value in the pairs alone fails" {
    set values [ladder_values $legs $series 34700.0]
    set doubled [lreplace $series 7 7 [expr {2.0 * [lindex $series 7]}]]
    set other [ladder_values $legs $doubled 34700.0]
    dict for {name value} $other {
        if {[string match pair_* $name]} {
            dict set values $name $value
        }
    }
    expect_error {parameters::ladder_identify $values}
}

test "two pairs swapped fail" {
    set values [ladder_values $legs $series 34700.0]
    foreach point {base_p base_n step_p_p step_p_n step_n_p step_n_n} {
        set first [dict get $values pair_3_4_$point]
        dict set values pair_3_4_$point [dict get $values pair_4_5_$point]
        dict set values pair_4_5_$point $first
    }
    expect_error {parameters::ladder_identify $values}
}

test "the sides of a pair swapped fail" {
    set values [ladder_values $legs $series 34700.0]
    foreach point {base step_p step_n} {
        set first [dict get $values pair_6_7_${point}_p]
        dict set values pair_6_7_${point}_p [dict get $values pair_6_7_${point}_n]
        dict set values pair_6_7_${point}_n $first
    }
    expect_error {parameters::ladder_identify $values}
}

test "an Rf that carries no current fails" {
    set values [ladder_values $legs $series 34700.0]
    dict set values rf_current_n 0.0
    expect_error {parameters::ladder_identify $values}
}

test "the ladder deck's own printout at tt identifies" {
    set channel [open [file join $cases parameters_ladder_tt.log] r]
    set text [read $channel]
    close $channel
    set result [parameters::ladder_identify [parameters::read_values $text [parameters::ladder_names]]]
    expect_near [lindex [dict get $result legs] 11] 41300.0 200.0
    expect_near [lindex [dict get $result legs] 0] 46400.0 500.0
    expect_near [lindex [dict get $result series] 5] 20640.0 100.0
    expect_near [dict get $result rf_p] 34400.0 50.0
    set currents [parameters::subladder_currents [parameters::read_values $text [parameters::ladder_names]]]
    expect_near [expr {[lindex $currents 9] / [lindex $currents 0]}] 512.0 5.0
}

test "garbled and missing values fail" {
    set text "rf_current_p = 7.38e-06\nrf_current_n = 7.38e-06\n"
    expect_near [dict get [parameters::read_values $text {rf_current_p rf_current_n}] rf_current_n] 7.38e-6 1e-15
    expect_error {parameters::read_values $text {rf_current_p rf_current_n msb_base}}
    expect_error {parameters::read_values "rf_current_p = 7.3.8e-06\n" {rf_current_p}}
    expect_error {parameters::read_values "rf_current_p = nan\n" {rf_current_p}}
    expect_error {parameters::read_values "rf_current_p = 1e-6\nrf_current_p = 2e-6\n" {rf_current_p}}
    expect_error {parameters::read_values "rf_current_p = 1e-6,0.0\n" {rf_current_p}}
}

test "an ngspice log with a failed operating point fails" {
    set channel [open [file join $cases parameters_failed_op.log] r]
    set text [read $channel]
    close $channel
    if {[llength [parameters::log_errors $text]] < 2} {
        lappend testing::problems "the failed operating point was not found"
    }
    if {[llength [parameters::log_errors "Doing analysis at TEMP = 27.0\nrf_current_p = 1e-6\n"]] != 0} {
        lappend testing::problems "a clean log was flagged"
    }
}

test "sub-ladder currents come back with the termination last" {
    set currents [parameters::subladder_currents [subladder_values 4.4e-10]]
    expect_near [lindex $currents 0] 4.4e-10 1e-20
    expect_near [lindex $currents 9] [expr {512 * 4.4e-10}] 1e-18
    expect_near [lindex $currents 10] 4.4e-10 1e-20
}

test "sub-ladder bits mixed up fail" {
    set values [subladder_values 4.4e-10]
    foreach side {p n} {
        set first [dict get $values sub_2_$side]
        dict set values sub_2_$side [dict get $values sub_3_$side]
        dict set values sub_3_$side $first
    }
    expect_error {parameters::subladder_currents $values}
}

# OTA values for an offset, a trim step and a gain that falls with the output
proc ota_values {offset step gain ratio} {
    set values [dict create ota_gain_real $gain ota_gain_imag 0.0]
    foreach name {base trim_low trim_high code0 code4095} output {1e-3 5e-3 -4e-3 -0.49 0.49} word {256 0 511 256 256} {
        set large [expr {$gain * (1.0 - 0.1 * $output ** 2)}]
        dict set values ota_${name}_vout $output
        dict set values ota_${name}_vin [expr {$offset + ($word - 256) * $step + $output / $large}]
        dict set values ota_${name}_out_n [expr {0.55 - $output / 2.0}]
        dict set values ota_${name}_sense [expr {0.55 - $output / 2.0 + $ratio * $output}]
    }
    return $values
}

test "OTA offset, trim step and gains: known answer" {
    set result [parameters::ota_analysis [ota_values -690e-6 14.3e-6 1.1e5 0.49]]
    expect_near [dict get $result offset] -690e-6 1e-9
    expect_near [dict get $result step] 14.3e-6 1e-10
    expect_near [dict get $result ratio] 0.49 1e-9
    set points [dict get $result points]
    expect_near [lindex $points 0 0] -0.49 1e-12
    expect_near [lindex $points 0 1] [expr {1.1e5 * (1.0 - 0.1 * 0.49 ** 2)}] 1.0
    expect_near [lindex $points 1 1] 1.1e5 1e-6
    expect_near [lindex $points 2 0] 0.49 1e-12
    expect_near [dict get $result sense_offset] [expr {-0.5e-3 + 0.49e-3}] 1e-12
}

test "a negative trim step keeps its sign" {
    set result [parameters::ota_analysis [ota_values 300e-6 -11.0e-6 1.4e5 0.51]]
    expect_near [dict get $result step] -11.0e-6 1e-10
    expect_near [dict get $result offset] 300e-6 1e-9
}

test "an OTA with the wrong gain sign or a stuck output fails" {
    set values [ota_values -690e-6 14.3e-6 1.1e5 0.49]
    expect_error {parameters::ota_analysis [dict replace $values ota_gain_real -1.1e5]}
    expect_error {parameters::ota_analysis [dict replace $values ota_code4095_vout 0.2]}
    expect_error {parameters::ota_analysis [dict replace $values ota_base_out_n 0.9]}
}

test "comparator offset in the model's sign, both signs" {
    foreach threshold {30e-6 -30e-6} {
        set values [dict create comp_latch_low [expr {57.0 * (-200e-6 - $threshold)}] \
            comp_latch_high [expr {57.0 * (200e-6 - $threshold)}] comp_dout_high 1.2]
        set result [parameters::comparator_offset $values 1.2]
        expect_near [dict get $result offset] [expr {-$threshold}] 1e-12
        expect_near [dict get $result slope] 57.0 1e-9
    }
}

test "a comparator that decides against its preamplifier fails" {
    set values [dict create comp_latch_low -0.0114 comp_latch_high 0.0114 comp_dout_high 0.0]
    expect_error {parameters::comparator_offset $values 1.2}
    expect_error {parameters::comparator_offset [dict replace $values comp_dout_high 0.6] 1.2}
    expect_error {parameters::comparator_offset [dict create comp_latch_low 0.0114 comp_latch_high -0.0114 comp_dout_high 1.2] 1.2}
}

test "comparator noise: known answer and temperature" {
    set values [dict create comp_gain 50.0 comp_gain_first 8.0 comp_input_capacitance 2e-12 \
        comp_store_capacitance 1e-12 comp_output_noise 2e-3]
    set result [parameters::comparator_noise $values 26.85]
    expect_near [expr {[dict get $result preamplifier] * 1e6}] 40.0 1e-6
    expect_near [expr {[dict get $result sampled] * 1e6}] 64.358 0.001
    expect_near [expr {[dict get $result stored] * 1e6}] 11.377 0.001
    expect_near [expr {[dict get $result total] * 1e6}] 76.625 0.001
    set hot [parameters::comparator_noise $values 125.0]
    expect_near [expr {[dict get $hot sampled] * 1e6}] 74.142 0.001
    expect_error {parameters::comparator_noise [dict replace $values comp_gain 0.0] 27.0}
}

test "sampled DAC noise: flat density over the band" {
    set density {}
    set band {}
    foreach frequency {1e5 1e6 1e7 1e8} {
        lappend density [list $frequency 100e-9]
        lappend band [list $frequency 1.0]
    }
    expect_near [parameters::sampled_noise $density $band] [expr {100e-9 * sqrt(1e8 - 1e5)}] 1e-12
    lset band 3 1 0.0
    expect_near [parameters::sampled_noise $density $band] [expr {100e-9 * sqrt(1e7 - 1e5 + 0.5 * (1e8 - 1e7))}] 1e-12
    expect_error {parameters::sampled_noise $density [lrange $band 0 2]}
    expect_error {parameters::sampled_noise $density [lreplace $band 1 1 {2e6 1.0}]}
}

test "noise tables: missing or garbled fail" {
    expect_error {parameters::read_table [file join $folder none.txt]}
    set path [file join $folder table.txt]
    set channel [open $path w]
    puts $channel " 1.0e+05  5.9e-08 \n 1.1e+05  x "
    close $channel
    expect_error {parameters::read_table $path}
    set channel [open $path w]
    puts $channel " 1.0e+05  5.9e-08 \n 1.1e+05 "
    close $channel
    expect_error {parameters::read_table $path}
    set channel [open $path w]
    puts $channel " 1.0e+05  5.9e-08 \n 1.1e+05  5.8e-08 "
    close $channel
    expect_near [lindex [parameters::read_table $path] 1 1] 5.8e-8 1e-20
}

# A complete parameter set with two gain points
proc sample_parameters {} {
    set parameters [dict create corner tt seed 3 ota_gain_points 2]
    foreach name [parameters::file_names 2] {
        if {![dict exists $parameters $name]} {
            dict set parameters $name 1.5e-3
        }
    }
    return $parameters
}

test "parameter file: written and read back" {
    set path [file join $folder model.params]
    parameters::write_file $path [dict replace [sample_parameters] ladder_leg_ohm_11 41307.1807816]
    set back [parameters::read_file $path]
    expect_near [dict get $back ladder_leg_ohm_11] 41307.1807816 1e-6
    expect_near [dict get $back seed] 3 0
    if {[dict get $back corner] ne "tt"} {
        lappend testing::problems "corner read back as [dict get $back corner]"
    }
}

test "parameter file: missing, repeated, unknown or garbled names fail" {
    set path [file join $folder model.params]
    parameters::write_file $path [sample_parameters]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach {change} {
        {regsub {dac_noise_v [^\n]*\n} $text {}}
        {string cat $text "dac_noise_v 1e-4\n"}
        {string cat $text "dac_noise 1e-4\n"}
        {regsub {comp_noise_v [^\n]*\n} $text "comp_noise_v 8.1e-5x\n"}
        {regsub {\nseed 3\n} $text "\nseed 3.5\n"}
        {regsub {ota_gain_points 2} $text {ota_gain_points 3}}
    } {
        set channel [open $path w]
        puts -nonewline $channel [eval $change]
        close $channel
        expect_error {parameters::read_file $path}
    }
}

test "leaf instances follow the top cell and tie the others to ground" {
    set saved $parameters::top_file
    set parameters::top_file [file join $cases parameters_top.spice]
    set lines [split [parameters::leaf_instances [dict create cell_two {p q r s}]] "\n"]
    if {$lines ne {{xfirst 0 0 0 cell_one} {xsecond p q r s cell_two w=1u}}} {
        lappend testing::problems "got $lines"
    }
    expect_error {parameters::leaf_instances [dict create cell_four {a}]}
    expect_error {parameters::leaf_instances [dict create cell_two {p q r}]}
    set parameters::top_file $saved
}

test "state sources hold each value around its own index" {
    set text [parameters::state_sources {gate g} [list [dict create gate 0] [dict create gate 1.2]]]
    regsub -all {\n\+} $text "" text
    if {$text ne "bgate g 0 v = pwl(v(state), -0.25, 0, 0.25, 0, 0.75, 1.2, 1.25, 1.2)"} {
        lappend testing::problems "got $text"
    }
}

finish
