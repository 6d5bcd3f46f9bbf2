# Sequencer cases for the model
# Each case is a set of model parameters and the plusargs that tell the testbench what to expect.

namespace eval seq_cases {
    # R is three strings of three units, so it equals one unit
    variable unit 20.8e3
    variable summing 0.296
    # one switch drop in every leg
    variable switch_drop 18e-6
}

# Nominal parameters of one instance, as the model's parameter file names them
proc seq_cases::nominal {} {
    variable unit
    variable summing
    variable switch_drop
    set r $unit
    set parameters [dict create corner tt seed 1 vcm_v 0.55]

    # main ladder: leg k carries 2^k/4096 of V/R with every leg end at V
    for {set k 0} {$k <= 12} {incr k} {
        set weight [expr {$k == 12 ? 1 : (1 << $k)}]
        set current [expr {$summing / $r * $weight / 4096.0}]
        dict set parameters ladder_leg_ohm_$k [expr {2.0 * $r + $switch_drop / $current}]
    }
    for {set k 0} {$k <= 10} {incr k} {
        dict set parameters ladder_series_ohm_$k $r
    }
    dict set parameters ladder_rf_p_ohm [expr {5.0 * $r / 3.0}]
    dict set parameters ladder_rf_n_ohm [expr {5.0 * $r / 3.0}]

    # sub-ladder of 32 times the unit, leg 9 carries half of it
    dict set parameters sub_bias_v $summing
    for {set k 0} {$k <= 10} {incr k} {
        set weight [expr {$k == 10 ? 1 : (1 << $k)}]
        dict set parameters sub_current_a_$k [expr {$summing / (32.0 * $r) * $weight / 1024.0}]
    }

    # OTA, CMFB and comparator
    dict set parameters ota_gain_points 1
    dict set parameters ota_gain_0 1e5
    dict set parameters ota_gain_out_v_0 0.0
    dict set parameters ota_offset_v 0.4e-3
    dict set parameters ota_trim_step_v 12e-6
    dict set parameters cmfb_sense_ratio 0.5
    dict set parameters cmfb_offset_v 0.0
    dict set parameters comp_offset_v 30e-6
    # noise well under one search step, so that a wrong decision points at the logic
    dict set parameters comp_noise_v 30e-6
    dict set parameters dac_noise_v 10e-6
    return $parameters
}

# Scale leg k so that its carry moves by about an error in LSB
# Leg 11 hangs from vss and moves its carry by its whole relative change. The other legs move theirs
# by about three quarters of it, because their node gives way.
proc seq_cases::carry_error {parameters k error} {
    set share [expr {$k == 11 ? 1.0 : 0.75}]
    set relative [expr {$error / ((1 << $k) * $share)}]
    set resistance [dict get $parameters ladder_leg_ohm_$k]
    dict set parameters ladder_leg_ohm_$k [expr {$resistance / (1.0 + $relative)}]
    return $parameters
}

# Cases: name, parameter changes, plusargs, number of checks
proc seq_cases::cases {} {
    set cases {}

    # ladder about 10-bit accurate, with a reset in the bit-9 search
    set p [nominal]
    foreach {k error} {7 0.6 8 -1.1 9 2.3 10 -0.4 11 1.7} {
        set p [carry_error $p $k $error]
    }
    lappend cases typical $p {+reset_in_search} 21

    # OTA offset near each end of the trim range, comparator offset of the other sign
    set p [nominal]
    dict set p seed 2
    dict set p ota_offset_v 2.9e-3
    dict set p comp_offset_v -60e-6
    lappend cases trim_near_top $p {} 10
    dict set p seed 3
    dict set p ota_offset_v -2.9e-3
    lappend cases trim_near_bottom $p {} 10

    # OTA offset beyond the trim range: the trim word holds at its end, and the carries,
    # which the residue bends, are not checked
    set p [nominal]
    dict set p seed 4
    dict set p ota_offset_v -4e-3
    lappend cases trim_beyond_top $p {+trim=511} 4
    dict set p seed 5
    dict set p ota_offset_v 4e-3
    lappend cases trim_beyond_bottom $p {+trim=0} 4

    # carries beyond the word range: the stored word holds at its end, and the offset word
    # (about 3 steps, against the comparator's offset) pushes it past the search's own end
    set p [nominal]
    dict set p seed 6
    dict set p comp_offset_v 100e-6
    set p [carry_error $p 10 -16.0]
    lappend cases word_beyond_top $p {+word_10=63} 10
    set p [nominal]
    dict set p seed 7
    dict set p comp_offset_v -100e-6
    set p [carry_error $p 11 12.0]
    lappend cases word_beyond_bottom $p {+word_11=-64} 10

    return $cases
}
