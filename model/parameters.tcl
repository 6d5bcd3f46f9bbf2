# Flecal model parameters from block simulations

namespace eval parameters {
    # bias points
    variable sum_level 0.296
    variable vcm 0.55
    variable ladder_step 1e-3
    variable off_level -0.4

    # ladder identification limits
    # A pair's cross terms differ by the switches' transconductance, under 0.2% with the gates
    # stepped along with their summing node. A leg's small-signal value differs from its value at
    # the operating point by the switch's nonlinearity and the mismatch of its two switches, up
    # to 7.3% on bit 0 in 40 samples at slow.
    variable reciprocity_limit 0.01
    variable leg_limit 0.2
    variable series_limit 0.1
    variable side_limit 0.1
    variable rebuild_limit 1e-5

    # comparator steps and timing, as in the comparator offset testbench
    variable comp_steps {-200e-6 200e-6}
    variable comp_sample_time 3.24e-6
    variable comp_margin 100e-6

    # OTA output levels by code, and trim words
    variable ota_codes {0 4095}
    variable nominal_lsb 241e-6
    variable trim_words {0 511}
    variable gain_frequency 1e-3

    # noise band of the comparator, offset storage removes what lies below
    variable band {20 100e3 100e6}

    variable boltzmann 1.380649e-23

    # top cell, whose order of instances sets the mismatch draws
    variable top_file [file normalize [file join [file dirname [info script]] .. spice flecal.spice]]
}

# Read one setting that signoff hands to a command bench
proc parameters::setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Wrap a deck body in the run's models and cells
proc parameters::write_deck {folder name title body} {
    set path [file join $folder $name.cir]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include [setting SIGNOFF_HEADER]"
    puts $channel ".include [setting SIGNOFF_NETLIST]"
    puts $channel $body
    puts $channel ".end"
    close $channel
    return $path
}

# Lines of an ngspice log that void its results
proc parameters::log_errors {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*(error\M|fatal)|timestep too small|simulation\(s\) aborted|interrupted due to error|dc solution failed|transient op started|unable to open|no such command|not a valid .* line|^undefined parameter|too (few|many) parameters|\mmeas\w*\s.*failed|is not available or has zero length|invalid} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run one deck in batch and return its log
proc parameters::run_deck {folder name} {
    set log [file join $folder $name.log]
    set failed [catch {exec sh -c "cd '$folder' && exec ngspice -b '$name.cir' > '$name.log' 2>&1"} message]
    if {![file exists $log]} {
        error "ngspice left no log for $name ($message)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set problems [log_errors $text]
    if {$failed || [llength $problems] > 0} {
        set shown [join [lrange $problems 0 2] "; "]
        error "ngspice failed on $name: [expr {$shown eq "" ? $message : $shown}]; see $log"
    }
    return $text
}

# Pick the named values out of a log, each exactly once
proc parameters::read_values {text names} {
    set wanted [dict create]
    foreach name $names {
        dict set wanted [string tolower $name] $name
    }
    set values [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        set key [string tolower $name]
        if {![dict exists $wanted $key]} {
            continue
        }
        set name [dict get $wanted $key]
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase "*nan*" $value] || [string match -nocase "*inf*" $value]} {
            error "$name is not a number: $value"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$name is missing from the log"
        }
    }
    return $values
}

# Read a two-column table that wrdata wrote
proc parameters::read_table {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path: a row does not hold two columns: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase "*nan*" $field] || [string match -nocase "*inf*" $field]} {
                error "$path: not a number: $field"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# Solve a small dense linear system with partial pivoting
proc parameters::solve {matrix rhs} {
    set size [llength $rhs]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "singular network"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $column]
            lset rhs $column [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0.0} {
                continue
            }
            for {set inner $column} {$inner < $size} {incr inner} {
                lset matrix $row $inner [expr {[lindex $matrix $row $inner] - $factor * [lindex $matrix $column $inner]}]
            }
            lset rhs $row [expr {[lindex $rhs $row] - $factor * [lindex $rhs $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set inner [expr {$row + 1}]} {$inner < $size} {incr inner} {
            set sum [expr {$sum - [lindex $matrix $row $inner] * [lindex $result $inner]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Ladder node of a leg: leg 12 hangs from node 0, leg 11 from vss (node 11)
proc parameters::leg_node {leg} {
    return [expr {$leg == 12 ? 0 : $leg}]
}

# Currents that the legs draw from their ends in the linear ladder
# ends holds a voltage for each of the 13 legs, or "off".
proc parameters::ladder_currents {legs series ends} {
    set size 11
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set rhs [lrepeat $size 0.0]
    for {set node 0} {$node <= 10} {incr node} {
        set conductance [expr {1.0 / [lindex $series $node]}]
        lset matrix $node $node [expr {[lindex $matrix $node $node] + $conductance}]
        if {$node < 10} {
            set next [expr {$node + 1}]
            lset matrix $next $next [expr {[lindex $matrix $next $next] + $conductance}]
            lset matrix $node $next [expr {[lindex $matrix $node $next] - $conductance}]
            lset matrix $next $node [expr {[lindex $matrix $next $node] - $conductance}]
        }
    }
    for {set leg 0} {$leg <= 12} {incr leg} {
        set end [lindex $ends $leg]
        if {$end eq "off" || $leg == 11} {
            continue
        }
        set node [leg_node $leg]
        set conductance [expr {1.0 / [lindex $legs $leg]}]
        lset matrix $node $node [expr {[lindex $matrix $node $node] + $conductance}]
        lset rhs $node [expr {[lindex $rhs $node] + $conductance * $end}]
    }
    set voltages [solve $matrix $rhs]
    lappend voltages 0.0
    set currents {}
    for {set leg 0} {$leg <= 12} {incr leg} {
        set end [lindex $ends $leg]
        if {$end eq "off"} {
            lappend currents 0.0
            continue
        }
        set node [expr {$leg == 11 ? 11 : [leg_node $leg]}]
        lappend currents [expr {($end - [lindex $voltages $node]) / [lindex $legs $leg]}]
    }
    return $currents
}

# Leg pairs whose impedance matrices give the series chain
proc parameters::ladder_pairs {} {
    set pairs {{12 0}}
    for {set leg 0} {$leg < 10} {incr leg} {
        lappend pairs [list $leg [expr {$leg + 1}]]
    }
    return $pairs
}

# Names that the ladder deck prints
proc parameters::ladder_names {} {
    set names {rf_current_p rf_current_n}
    foreach pair [ladder_pairs] {
        lassign $pair first second
        foreach point {base step_p step_n} {
            foreach side {p n} {
                lappend names pair_${first}_${second}_${point}_$side
            }
        }
    }
    lappend names msb_base msb_step spread_base_p spread_base_n
    for {set leg 0} {$leg <= 12} {incr leg} {
        lappend names spread_${leg}_p spread_${leg}_n
    }
    lappend names sub_base_p sub_base_n
    for {set leg 0} {$leg <= 9} {incr leg} {
        lappend names sub_${leg}_p sub_${leg}_n
    }
    return $names
}

# Sources that follow the swept state index, one value for each state
# One dc sweep over every state costs a fraction of one operating point each, because ngspice
# sets up the devices again for every analysis.
proc parameters::state_sources {sources states} {
    set lines {}
    foreach {source node} $sources {
        set points {}
        set index 0
        foreach state $states {
            set value [dict get $state $source]
            lappend points "[expr {$index - 0.25}], $value, [expr {$index + 0.25}], $value"
            incr index
        }
        set line "b$source $node 0 v = pwl(v(state)"
        foreach point $points position [lsearch -all $points *] {
            if {$position % 8 == 0} {
                append line "\n+"
            }
            append line ", $point"
        }
        lappend lines "$line)"
    }
    return [join $lines "\n"]
}

# Ladder deck: both ladders with their summing nodes held, switch gates and word bits driven
proc parameters::ladder_deck {vdd} {
    variable sum_level
    variable vcm
    variable ladder_step
    variable off_level
    set high [expr {$sum_level + $ladder_step}]
    set gate_high [expr {$vdd + $ladder_step}]

    # every driven source and its node
    set sources {sum_p sum_p_drive sum_n sum_n_drive out_p out_p_drive out_n out_n_drive}
    for {set leg 0} {$leg <= 12} {incr leg} {
        lappend sources gate_p$leg g_p$leg gate_n$leg g_n$leg
    }
    for {set bit 0} {$bit <= 9} {incr bit} {
        lappend sources word$bit s$bit
    }

    # Rf with every leg off and the outputs at the common mode
    set state [dict create sum_p $sum_level sum_n $sum_level out_p $vcm out_n $vcm]
    for {set leg 0} {$leg <= 12} {incr leg} {
        dict set state gate_p$leg $off_level
        dict set state gate_n$leg $off_level
    }
    for {set bit 0} {$bit <= 9} {incr bit} {
        dict set state word$bit 0
    }
    set names {rf}
    set states [list $state]

    # The outputs follow the summing nodes from here on, so Rf carries nothing.
    dict set state out_p $sum_level
    dict set state out_n $sum_level

    # Two legs at a time, the others off; a stepped side steps its switch gate too. An off gate
    # is held below vss here, because at the fast corner a switch with its gate and its leg end
    # both near vss leaks 0.1 uA and more, and the legs between the pair are not off.
    foreach pair [ladder_pairs] {
        lassign $pair first second
        set base [dict replace $state gate_p$first $vdd gate_n$second $vdd]
        lappend names pair_${first}_${second}_base pair_${first}_${second}_step_p pair_${first}_${second}_step_n
        lappend states $base [dict replace $base sum_p $high out_p $high gate_p$first $gate_high] \
            [dict replace $base sum_n $high out_n $high gate_n$second $gate_high]
    }

    # every leg on, all on sum_n and then each moved alone to sum_p
    for {set leg 0} {$leg <= 12} {incr leg} {
        dict set state gate_p$leg 0
        dict set state gate_n$leg $vdd
    }
    lappend names spread_base
    lappend states $state
    for {set leg 0} {$leg <= 12} {incr leg} {
        lappend names spread_$leg
        lappend states [dict replace $state gate_n$leg 0 gate_p$leg $vdd]
    }

    # Leg 11 hangs from vss and shares no resistor with another leg, so its step is taken with
    # every other leg on sum_n, as in operation.
    set base [dict replace $state gate_n11 0 gate_p11 $vdd]
    lappend names msb_base msb_step
    lappend states $base [dict replace $base sum_p $high out_p $high gate_p11 $gate_high]

    # sub-ladder at word 0, then each bit alone
    lappend names sub_base
    lappend states $state
    for {set bit 0} {$bit <= 9} {incr bit} {
        lappend names sub_$bit
        lappend states [dict replace $state word$bit $vdd]
    }

    set lines {}
    lappend lines "vsupply vdd 0 $vdd" "vstate state 0 0"
    foreach side {p n} {
        lappend lines "vsum_$side sum_$side sum_${side}_drive 0" "vout_$side out_$side out_${side}_drive 0"
        lappend lines "vsub_$side sub_$side 0 $sum_level"
    }
    lappend lines [state_sources $sources $states]
    set gates_p {}
    set gates_n {}
    for {set leg 0} {$leg <= 12} {incr leg} {
        lappend gates_p g_p$leg
        lappend gates_n g_n$leg
    }
    set words {}
    for {set bit 0} {$bit <= 9} {incr bit} {
        lappend words s$bit
    }
    lappend lines [leaf_instances [dict create \
        flecal_ladder [concat out_p out_n sum_p sum_n $gates_p $gates_n 0] \
        flecal_subladder [concat sub_p sub_n $words vdd 0]]]
    lappend lines ".options klu reltol=1e-8 abstol=1e-13 vntol=1e-11"
    lappend lines ".control" "set numdgt=15"
    lappend lines "save i(vsum_p) i(vsum_n) i(vout_p) i(vout_n) i(vsub_p) i(vsub_n)"
    lappend lines "dc vstate 0 [expr {[llength $states] - 1}] 1"

    # currents into each ladder on each side, state by state
    lappend lines "let into_p = -i(vsum_p) - i(vout_p)" "let into_n = -i(vsum_n) - i(vout_n)"
    lappend lines "let sub_into_p = -i(vsub_p)" "let sub_into_n = -i(vsub_n)"
    foreach name $names index [lsearch -all $names *] {
        if {$name eq "rf"} {
            lappend lines "let rf_current_p = -i(vout_p)\[$index\]" "let rf_current_n = -i(vout_n)\[$index\]"
            lappend lines "print rf_current_p rf_current_n"
        } elseif {[string match "sub_*" $name]} {
            lappend lines "let ${name}_p = sub_into_p\[$index\]" "let ${name}_n = sub_into_n\[$index\]"
            lappend lines "print ${name}_p ${name}_n"
        } elseif {[string match "msb_*" $name]} {
            lappend lines "let $name = into_p\[$index\]" "print $name"
        } else {
            lappend lines "let ${name}_p = into_p\[$index\]" "let ${name}_n = into_n\[$index\]"
            lappend lines "print ${name}_p ${name}_n"
        }
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

# Ladder resistances from the printed currents
# Each leg's small-signal value comes from the diagonals of the pairs' impedance matrices, and its
# current from the state with every leg on. Their products give the node voltages, and those the
# series chain, which must agree with the chain from the pairs' cross terms.
proc parameters::ladder_identify {values} {
    variable sum_level
    variable vcm
    variable ladder_step
    variable reciprocity_limit
    variable leg_limit
    variable series_limit
    variable side_limit
    variable rebuild_limit
    set step $ladder_step

    # feedback resistors
    foreach side {p n} {
        set current [dict get $values rf_current_$side]
        if {$current <= 0.0} {
            error "Rf on the $side side carries no current from its output ($current A)"
        }
        dict set result rf_$side [expr {($vcm - $sum_level) / $current}]
    }

    # cross terms and diagonals of each pair
    set cross [dict create]
    set diagonals [dict create]
    set worst_reciprocity 0.0
    foreach pair [ladder_pairs] {
        lassign $pair first second
        set name pair_${first}_${second}
        set g11 [expr {([dict get $values ${name}_step_p_p] - [dict get $values ${name}_base_p]) / $step}]
        set g21 [expr {([dict get $values ${name}_step_p_n] - [dict get $values ${name}_base_n]) / $step}]
        set g12 [expr {([dict get $values ${name}_step_n_p] - [dict get $values ${name}_base_p]) / $step}]
        set g22 [expr {([dict get $values ${name}_step_n_n] - [dict get $values ${name}_base_n]) / $step}]
        set determinant [expr {$g11 * $g22 - $g12 * $g21}]
        if {$determinant <= 0.0 || $g11 <= 0.0 || $g22 <= 0.0} {
            error "legs $first and $second do not form a passive network"
        }
        set z11 [expr {$g22 / $determinant}]
        set z12 [expr {-$g12 / $determinant}]
        set z21 [expr {-$g21 / $determinant}]
        set z22 [expr {$g11 / $determinant}]
        set mutual [expr {($z12 + $z21) / 2.0}]
        if {$mutual <= 0.0} {
            error "legs $first and $second share no path to vss"
        }
        set reciprocity [expr {abs($z12 - $z21) / $mutual}]
        if {$reciprocity > $worst_reciprocity} {
            set worst_reciprocity $reciprocity
        }
        if {$reciprocity > $reciprocity_limit} {
            error [format "legs %d and %d: cross terms %.1f and %.1f Ohm differ by more than %g" $first $second $z12 $z21 $reciprocity_limit]
        }
        dict set cross [leg_node $second] $mutual
        dict lappend diagonals $first $z11
        dict lappend diagonals $second $z22
    }
    dict set cross 11 0.0

    # series chain
    set series {}
    for {set node 0} {$node <= 10} {incr node} {
        set value [expr {[dict get $cross $node] - [dict get $cross [expr {$node + 1}]]}]
        if {$value <= 0.0} {
            error [format "series resistor %d comes out at %.1f Ohm" $node $value]
        }
        lappend series $value
    }

    # small-signal legs
    set small [dict create]
    dict for {leg estimates} $diagonals {
        dict set small $leg [lmap value $estimates {expr {$value - [dict get $cross [leg_node $leg]]}}]
    }
    set msb_change [expr {[dict get $values msb_step] - [dict get $values msb_base]}]
    if {$msb_change <= 0.0} {
        error "leg 11 does not conduct"
    }
    dict set small 11 [list [expr {$step / $msb_change}]]

    # leg currents with every leg on, both summing nodes at one level
    # The two switches of a leg differ by their mismatch, and the model takes their mean.
    set weights {}
    set worst_side 0.0
    for {set leg 0} {$leg <= 12} {incr leg} {
        set change_p [expr {[dict get $values spread_${leg}_p] - [dict get $values spread_base_p]}]
        set change_n [expr {[dict get $values spread_${leg}_n] - [dict get $values spread_base_n]}]
        set weight [expr {($change_p - $change_n) / 2.0}]
        if {$weight <= 0.0} {
            error "leg $leg moves no current to sum_p"
        }
        set side [expr {abs($change_p + $change_n) / $weight}]
        if {$side > $worst_side} {
            set worst_side $side
        }
        if {$side > $side_limit} {
            error [format "leg %d: %.4g A arrive on sum_p and %.4g A leave sum_n" $leg $change_p [expr {-$change_n}]]
        }
        lappend weights $weight
    }

    # Node voltages follow from the legs and their currents, and the series chain from the node
    # voltages. Built from the chain downward, the low nodes would hang on differences of a few
    # uV between sums of 0.3 V, so the chain is taken from the legs instead.
    set legs {}
    for {set leg 0} {$leg <= 12} {incr leg} {
        if {$leg == 11} {
            lappend legs [expr {$sum_level / [lindex $weights 11]}]
        } else {
            set estimates [dict get $small $leg]
            lappend legs [expr {[tcl::mathop::+ {*}$estimates] / [llength $estimates]}]
        }
    }
    set voltages {}
    for {set node 0} {$node <= 10} {incr node} {
        lappend voltages [expr {$sum_level - [lindex $legs $node] * [lindex $weights $node]}]
    }
    lappend voltages 0.0

    # legs 0 and 12 share node 0, which takes the mean of their two drops
    set drop [expr {([lindex $legs 0] * [lindex $weights 0] + [lindex $legs 12] * [lindex $weights 12]) / 2.0}]
    lset voltages 0 [expr {$sum_level - $drop}]
    lset legs 0 [expr {$drop / [lindex $weights 0]}]
    lset legs 12 [expr {$drop / [lindex $weights 12]}]

    # series chain from the node voltages and the currents it carries
    set chain {}
    set through [expr {[lindex $weights 0] + [lindex $weights 12]}]
    for {set node 0} {$node <= 10} {incr node} {
        if {$node > 0} {
            set through [expr {$through + [lindex $weights $node]}]
        }
        set value [expr {([lindex $voltages $node] - [lindex $voltages [expr {$node + 1}]]) / $through}]
        if {$value <= 0.0} {
            error [format "series resistor %d comes out at %.1f Ohm with every leg on" $node $value]
        }
        lappend chain $value
    }

    # legs and chain against the pairs
    set worst_leg 0.0
    dict for {leg estimates} $small {
        set operating [lindex $legs $leg]
        foreach value $estimates {
            set difference [expr {abs($value - $operating) / $operating}]
            if {$difference > $worst_leg} {
                set worst_leg $difference
            }
            if {$difference > $leg_limit} {
                error [format "leg %d: %.1f Ohm from a pair against %.1f Ohm with every leg on" $leg $value $operating]
            }
        }
    }

    # A series resistor from the legs inherits their error, scaled by the drops of its two legs
    # against the voltage across it, about 3 on every node but the last.
    set worst_series 0.0
    for {set node 0} {$node <= 10} {incr node} {
        set value [lindex $chain $node]
        set paired [lindex $series $node]
        set across [expr {[lindex $voltages $node] - [lindex $voltages [expr {$node + 1}]]}]
        set drops [expr {$sum_level - [lindex $voltages $node]}]
        if {$node < 10} {
            set drops [expr {$drops + $sum_level - [lindex $voltages [expr {$node + 1}]]}]
        }
        set difference [expr {abs($value - $paired) / $paired / ($drops / $across)}]
        if {$difference > $worst_series} {
            set worst_series $difference
        }
        if {$difference > $series_limit} {
            error [format "series resistor %d: %.1f Ohm from the pairs against %.1f Ohm with every leg on" $node $paired $value]
        }
    }
    set series $chain

    # rebuilt ladder against the measured currents
    set currents [ladder_currents $legs $series [lrepeat 13 $sum_level]]
    set worst_rebuild 0.0
    for {set leg 0} {$leg <= 12} {incr leg} {
        set weight [lindex $weights $leg]
        set difference [expr {abs([lindex $currents $leg] - $weight) / $weight}]
        if {$difference > $worst_rebuild} {
            set worst_rebuild $difference
        }
    }
    if {$worst_rebuild > $rebuild_limit} {
        error [format "the rebuilt ladder misses a measured leg current by %.2g of it" $worst_rebuild]
    }

    dict set result legs $legs
    dict set result series $series
    dict set result currents $weights
    dict set result reciprocity $worst_reciprocity
    dict set result leg_agreement $worst_leg
    dict set result series_agreement $worst_series
    dict set result side_difference $worst_side
    dict set result rebuild $worst_rebuild
    return $result
}


# Sub-ladder leg currents, the termination last
proc parameters::subladder_currents {values} {
    variable side_limit
    set currents {}
    set moved 0.0
    for {set leg 0} {$leg <= 9} {incr leg} {
        set change_p [expr {[dict get $values sub_${leg}_p] - [dict get $values sub_base_p]}]
        set change_n [expr {[dict get $values sub_${leg}_n] - [dict get $values sub_base_n]}]
        set current [expr {($change_p - $change_n) / 2.0}]
        if {$current <= 0.0} {
            error "sub-ladder leg $leg moves no current to sum_p"
        }
        if {abs($change_p + $change_n) > $side_limit * $current} {
            error [format "sub-ladder leg %d: %.4g A arrive on sum_p and %.4g A leave sum_n" $leg $change_p [expr {-$change_n}]]
        }
        lappend currents $current
        set moved [expr {$moved - $change_n}]
    }

    # the termination stays on sum_n
    set termination [expr {[dict get $values sub_base_n] - $moved}]
    lappend currents $termination

    # Currents that do not rise with the bit mean that the word bits were mixed up in the deck.
    # Weights far from binary are the circuit's own and go to the model, which shows what they do.
    for {set leg 0} {$leg < 9} {incr leg} {
        set ratio [expr {[lindex $currents [expr {$leg + 1}]] / [lindex $currents $leg]}]
        if {!($ratio > 1.0)} {
            error [format "sub-ladder legs %d and %d carry a ratio of %.3f" $leg [expr {$leg + 1}] $ratio]
        }
    }
    if {!([lindex $currents end] > 0.0)} {
        error [format "the sub-ladder termination carries %g A" [lindex $currents end]]
    }
    return $currents
}


# Trim inputs of a word, t0 first
proc parameters::trim_levels {word vdd} {
    set levels {}
    for {set bit 0} {$bit <= 8} {incr bit} {
        lappend levels [expr {($word >> $bit) & 1 ? $vdd : 0}]
    }
    return $levels
}

# Switch gates of a code with the termination on sum_n, p gates first
proc parameters::gate_levels {code vdd} {
    set gates_p {}
    set gates_n {}
    for {set leg 0} {$leg <= 12} {incr leg} {
        set high [expr {$leg < 12 && (($code >> $leg) & 1)}]
        lappend gates_p [expr {$high ? $vdd : 0}]
        lappend gates_n [expr {$high ? 0 : $vdd}]
    }
    return [concat $gates_p $gates_n]
}

# Starting guesses for the OTA deck's operating points
# They are the OTA's nodes at slow, typical and fast, picked by the supply. Without them every
# operating point went through gmin stepping, 650 iterations each.
proc parameters::ota_nodesets {vdd} {
    set column [expr {$vdd < 1.14 ? 0 : ($vdd > 1.26 ? 2 : 1)}]
    set guesses {
        tail {0.754 0.673 0.585} fa {0.350 0.266 0.189} fb {0.350 0.266 0.189}
        o1a {0.469 0.641 0.827} o1b {0.469 0.641 0.827} ta {0.836 0.953 1.078} tb {0.836 0.953 1.078}
        gba {0.757 0.587 0.426} gbb {0.757 0.587 0.426} pb {0.524 0.703 0.893} pcb {0.260 0.437 0.634}
        cmz {0.373 0.307 0.244} pcm {0.545 0.720 0.910} pcr {0.545 0.720 0.910} cmt {0.071 0.106 0.141}
        ci {0.286 0.471 0.670} cib {0.492 0.661 0.844} xs {0.404 0.355 0.309} nsg {0.347 0.278 0.213}
        vtr {0.584 0.770 0.967} trm {0.352 0.285 0.221}
    }
    set line ".nodeset v(out_p)=0.55 v(out_n)=0.55 v(sum_p)=0.3 v(sum_n)=0.3 v(xota.cms)=0.55 v(xota.cmg)=0.55"
    dict for {node values} $guesses {
        append line "\n+ v(xota.$node)=[lindex $values $column]"
    }
    return $line
}

# Names that the OTA deck prints
proc parameters::ota_names {} {
    variable ota_codes
    set names {}
    foreach point [concat base trim_low trim_high [lmap code $ota_codes {string cat code $code}]] {
        lappend names ota_${point}_vin ota_${point}_vout ota_${point}_out_n ota_${point}_sense
    }
    lappend names ota_gain_real ota_gain_imag
    return $names
}

# OTA deck: the OTA in its loop with this sample's own ladder and sub-ladder, the comparator's
# bias and input capacitors and 5 pF on each side; the code sets the output level
proc parameters::ota_deck {vdd noise_file} {
    variable vcm
    variable ota_codes
    variable trim_words
    variable gain_frequency
    variable band
    lassign $band per_decade start stop

    # every driven source and its node
    set sources {}
    set gates {}
    foreach side {p n} {
        for {set leg 0} {$leg <= 12} {incr leg} {
            lappend sources gate_$side$leg g_$side$leg
            lappend gates g_$side$leg
        }
    }
    set trims {}
    for {set bit 0} {$bit <= 8} {incr bit} {
        lappend sources trim$bit t$bit
        lappend trims t$bit
    }

    # code 2048 at trim word 256, the far trim words, then the outer codes
    set state [dict create]
    foreach {source node} $sources level [concat [gate_levels 2048 $vdd] [trim_levels 256 $vdd]] {
        dict set state $source $level
    }
    set names {base}
    set states [list $state]
    foreach word $trim_words name {trim_low trim_high} {
        set trimmed $state
        foreach level [trim_levels $word $vdd] bit {0 1 2 3 4 5 6 7 8} {
            dict set trimmed trim$bit $level
        }
        lappend names $name
        lappend states $trimmed
    }
    foreach code $ota_codes {
        set coded $state
        foreach {source node} [lrange $sources 0 51] level [gate_levels $code $vdd] {
            dict set coded $source $level
        }
        lappend names code$code
        lappend states $coded
    }

    set lines {}
    lappend lines "vsupply vdd 0 $vdd"
    lappend lines "vreference vcm_source 0 $vcm" "rreference vcm_source vcm 1k"
    lappend lines "ireference vdd bias 10u" "iprobe sum_n sum_p dc 0 ac 1n"
    foreach {source node} $sources {
        lappend lines "v$source $node 0 [dict get [lindex $states 0] $source]"
    }
    set words {}
    for {set bit 0} {$bit <= 9} {incr bit} {
        lappend lines "vword$bit s$bit 0 [expr {$bit == 9 ? $vdd : 0}]"
        lappend words s$bit
    }
    lappend lines [leaf_instances [dict create \
        flecal_ladder [concat out_p out_n sum_p sum_n $gates 0] \
        flecal_subladder [concat sum_p sum_n $words vdd 0] \
        flecal_ota [concat sum_n sum_p out_p out_n vcm bias bias_comp $trims vdd 0]]]
    lappend lines "xcomparator_bias bias_comp bias_comp vdd vdd sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u"
    lappend lines "xload_p out_p 0 cap_cmim w=57.7u l=57.7u" "xload_n out_n 0 cap_cmim w=57.7u l=57.7u"
    lappend lines "xinput_p out_p 0 cap_cmim w=36u l=36u" "xinput_n out_n 0 cap_cmim w=36u l=36u"
    lappend lines [ota_nodesets $vdd]
    lappend lines ".options reltol=1e-6 abstol=1e-14 vntol=1e-10 method=gear"
    lappend lines ".control" "set numdgt=15"

    # One operating point for each state from the starting guesses. A dc sweep through the states
    # fell into gmin stepping at some of their steps, 2000 iterations each.
    set previous [lindex $states 0]
    foreach name $names state $states {
        dict for {source value} $state {
            if {[dict get $previous $source] != $value} {
                lappend lines "alter v$source dc = $value"
            }
        }
        set previous $state
        lappend lines "op"
        lappend lines "let ota_${name}_vin = v(sum_n) - v(sum_p)" "let ota_${name}_vout = v(out_p) - v(out_n)"
        lappend lines "let ota_${name}_out_n = v(out_n)" "let ota_${name}_sense = v(xota.cms)"
        lappend lines "print ota_${name}_vin ota_${name}_vout ota_${name}_out_n ota_${name}_sense"
    }
    dict for {source value} [lindex $states 0] {
        if {[dict get $previous $source] != $value} {
            lappend lines "alter v$source dc = $value"
        }
    }

    # small-signal gain back at code 2048 and trim word 256
    lappend lines "ac lin 1 $gain_frequency $gain_frequency"
    lappend lines "let gain = (v(out_p) - v(out_n)) / (v(sum_n) - v(sum_p))"
    lappend lines "let ota_gain_real = real(gain)" "let ota_gain_imag = imag(gain)" "print ota_gain_real ota_gain_imag"

    # Output noise at the same point. The noise analysis finds its own operating point, which does
    # not converge at the tolerances above, and needs none of their precision.
    lappend lines "option reltol=1e-4 abstol=1e-12 vntol=1e-6"
    lappend lines "noise v(out_p, out_n) iprobe dec $per_decade $start $stop"
    lappend lines "setplot previous" "wrdata $noise_file onoise_spectrum"
    lappend lines ".endc"
    return [join $lines "\n"]
}

# OTA offset, trim step, gain points and common-mode loop
proc parameters::ota_analysis {values} {
    variable vcm
    variable ota_codes
    variable trim_words
    variable nominal_lsb

    # The outputs must sit at the common mode, or the loop found the state with its outputs at a rail.
    set common [expr {[dict get $values ota_base_out_n] + [dict get $values ota_base_vout] / 2.0}]
    if {abs($common - $vcm) > 0.05} {
        error [format "the OTA's outputs sit at %.3f V in common mode" $common]
    }

    # small-signal gain at the base point
    set gain [dict get $values ota_gain_real]
    if {$gain <= 0.0} {
        error "the OTA's differential gain comes out at $gain"
    }
    if {abs([dict get $values ota_gain_imag]) > 0.01 * $gain} {
        error "the OTA's gain is not real at the gain frequency"
    }

    # offset at the base point and at the far trim words
    set offset [expr {[dict get $values ota_base_vin] - [dict get $values ota_base_vout] / $gain}]
    lassign $trim_words low high
    set offset_low [expr {[dict get $values ota_trim_low_vin] - [dict get $values ota_trim_low_vout] / $gain}]
    set offset_high [expr {[dict get $values ota_trim_high_vin] - [dict get $values ota_trim_high_vout] / $gain}]
    set step [expr {($offset_high - $offset_low) / ($high - $low)}]
    if {$step == 0.0} {
        error "the OTA's trim does not move its offset"
    }

    # large-signal gain at each code, the output over the input beyond the offset
    # An output far from its code means a loop that has not settled or has railed. A gain or
    # common-mode error of the circuit moves it by tens of millivolts and goes to the model.
    set points [list [list [dict get $values ota_base_vout] $gain]]
    foreach code $ota_codes {
        set output [dict get $values ota_code${code}_vout]
        set expected [expr {($code - 2047.5) * $nominal_lsb}]
        if {abs($output - $expected) > 0.15} {
            error [format "the OTA's output reached %.4f V at code %d in place of %.3f V" $output $code $expected]
        }
        set input [expr {[dict get $values ota_code${code}_vin] - $offset}]
        if {$input * $output <= 0.0} {
            error [format "the OTA's input lies on the wrong side of its offset at code %d" $code]
        }
        lappend points [list $output [expr {$output / $input}]]
    }
    set points [lsort -real -index 0 $points]

    # common-mode sense from the two outer codes
    set first ota_code[lindex $ota_codes 0]
    set last ota_code[lindex $ota_codes end]
    set span [expr {[dict get $values ${last}_vout] - [dict get $values ${first}_vout]}]
    set ratio [expr {(([dict get $values ${last}_sense] - [dict get $values ${last}_out_n]) \
        - ([dict get $values ${first}_sense] - [dict get $values ${first}_out_n])) / $span}]
    if {$ratio <= 0.0 || $ratio >= 1.0} {
        error "the CMFB sense ratio comes out at $ratio"
    }

    return [dict create offset $offset step $step points $points ratio $ratio \
        sense_offset [expr {[dict get $values ota_base_sense] - $vcm}] gain $gain]
}

# Comparator offset deck: two store and compare cycles with the DAC's source impedance
# The comparator is the deck's first kit device, so its draw is not the one that it meets in the
# whole circuit, where every other block comes first. Simulating those blocks too would make each
# transient five times longer.
proc parameters::comparator_offset_deck {vdd} {
    variable vcm
    variable sum_level
    variable comp_steps
    variable comp_sample_time

    set lines {}
    lappend lines "xcomp in_p in_n sum_p sum_n sense store swap strobe dout bias vdd 0 flecal_comp"
    lappend lines "xinput dout dout_b vdd 0 flecal_comp_inv"
    lappend lines "vsupply vdd 0 $vdd" "ibias bias 0 5u"

    # DAC outputs through 1 kOhm and 5 pF each, the step arriving with the code move
    lappend lines "vbase_p base_p 0 $vcm" "vbase_n base_n 0 $vcm"
    lappend lines "vstep_p step_p base_p pulse(0 0 1.75u 20n 20n 10u 20u)"
    lappend lines "vstep_n step_n base_n pulse(0 0 1.75u 20n 20n 10u 20u)"
    lappend lines "rsource_p step_p in_p 1k" "rsource_n step_n in_n 1k"
    lappend lines "xload_p in_p 0 cap_cmim w=57.7u l=57.7u" "xload_n in_n 0 cap_cmim w=57.7u l=57.7u"
    lappend lines "vsum_p sum_source_p 0 $sum_level" "vsum_n sum_source_n 0 $sum_level"
    lappend lines "rsum_p sum_source_p sum_p 100" "rsum_n sum_source_n sum_n 100"

    # store for 1.5 us, one guard clock, 1.5 us of compare phase, then the strobe
    lappend lines "vsense sense_source 0 0" "vswap swap_source 0 0"
    lappend lines "vstore store_source 0 pulse($vdd 0 1.5u 0.2n 0.2n 10u 20u)"
    lappend lines "vstrobe strobe_source 0 pulse(0 $vdd 3.25u 0.2n 0.2n 0.25u 20u)"
    foreach control {sense swap store strobe} {
        lappend lines "r$control ${control}_source $control 1k"
    }
    lappend lines ".options reltol=1e-4 method=gear chgtol=1e-16 gmin=1e-13"
    lappend lines ".control" "set numdgt=15" "save v(dout) v(xcomp.lat_p) v(xcomp.lat_n)"

    # The first run stops short of the strobe. The second ends 80 ns into it, when the decision
    # has reached dout.
    foreach step $comp_steps name {low high} stop {3.245u 3.33u} {
        set half [expr {$step / 2.0}]
        lappend lines "alter @vstep_p\[pulse\] = \[ 0 $half 1.75u 20n 20n 10u 20u \]"
        lappend lines "alter @vstep_n\[pulse\] = \[ 0 [expr {-$half}] 1.75u 20n 20n 10u 20u \]"
        lappend lines "tran 20n $stop"
        lappend lines "let latch = v(xcomp.lat_p) - v(xcomp.lat_n)"
        lappend lines "meas tran latch_$name find latch at=$comp_sample_time"
        lappend lines "let comp_latch_$name = latch_$name" "print comp_latch_$name"
    }
    lappend lines "let comp_dout_high = v(dout)\[length(v(dout)) - 1\]" "print comp_dout_high"
    lappend lines ".endc"
    return [join $lines "\n"]
}

# Names that the comparator offset deck prints
proc parameters::comparator_offset_names {} {
    return {comp_latch_low comp_latch_high comp_dout_high}
}

# Comparator offset after storage in the model's sign: dout is 1 when the step plus the offset is above 0
proc parameters::comparator_offset {values vdd} {
    variable comp_steps
    variable comp_margin
    lassign $comp_steps low high
    set latch_low [dict get $values comp_latch_low]
    set latch_high [dict get $values comp_latch_high]
    set slope [expr {($latch_high - $latch_low) / ($high - $low)}]
    if {$slope <= 0.0} {
        error [format "the comparator's preamplifier does not follow its input (%.4g V/V)" $slope]
    }

    set threshold [expr {$low - $latch_low / $slope}]

    # The upper step, well clear of the threshold, must set dout, which ties the sign of the
    # preamplifier's output to the decision.
    set decision [dict get $values comp_dout_high]
    if {$decision > 0.2 * $vdd && $decision < 0.8 * $vdd} {
        error [format "the comparator's output stopped at %.3f V" $decision]
    }
    if {$high - $threshold > $comp_margin && $decision < 0.5 * $vdd} {
        error [format "the comparator decided 0 for a step of %.0f uV against a threshold of %.1f uV" \
            [expr {$high * 1e6}] [expr {$threshold * 1e6}]]
    }
    return [dict create offset [expr {-$threshold}] slope $slope]
}

# Comparator noise deck: the preamplifier in its compare phase, and capacitors like its own, the
# comparator first as in its offset deck
proc parameters::comparator_noise_deck {vdd band_file} {
    variable vcm
    variable sum_level
    variable band
    lassign $band per_decade start stop

    set lines {}
    lappend lines "xcomp in_p in_n sum_p sum_n sense store swap strobe dout bias vdd 0 flecal_comp"
    lappend lines "xinput dout dout_b vdd 0 flecal_comp_inv"
    lappend lines "vsupply vdd 0 $vdd" "ibias bias 0 5u"
    lappend lines "vinput_p input_p 0 dc $vcm ac 1" "vinput_n input_n 0 dc $vcm"
    lappend lines "rsource_p input_p in_p 100" "rsource_n input_n in_n 100"
    lappend lines "vsum_p sum_p 0 $sum_level" "vsum_n sum_n 0 $sum_level"
    foreach control {sense swap store strobe} {
        lappend lines "v$control $control 0 0"
    }

    # Hold the floating gates at the reset level with noiseless 1 GOhm resistors, because leakage
    # alone sets them to about 0.6 V in a dc solution.
    foreach node {g1p g1n g2p g2n lat_p lat_n} {
        lappend lines "rhold_$node xcomp.$node xcomp.vref 1g noisy=0"
    }

    # the input and first storage capacitors, for their kT/C
    lappend lines "vprobe_input probe_input 0 dc 0 ac 1" "xprobe_input probe_input 0 cap_cmim w=36u l=36u"
    lappend lines "vprobe_store probe_store 0 dc 0 ac 1" "xprobe_store probe_store 0 cap_cmim w=24u l=24u"
    lappend lines ".options reltol=1e-4 method=gear"
    lappend lines ".control" "set numdgt=15"

    # passband gain, the first stage's gain and the capacitors
    lappend lines "ac dec $per_decade $start $stop"
    lappend lines "let response = mag(v(xcomp.lat_p) - v(xcomp.lat_n))"
    lappend lines "let comp_gain = vecmax(response)"
    lappend lines "let comp_gain_first = mag(v(xcomp.o1p) - v(xcomp.o1n))\[0\]"
    lappend lines "let comp_input_capacitance = real(-imag(i(vprobe_input))\[0\] / (2 * pi * real(frequency\[0\])))"
    lappend lines "let comp_store_capacitance = real(-imag(i(vprobe_store))\[0\] / (2 * pi * real(frequency\[0\])))"
    lappend lines "print comp_gain comp_gain_first comp_input_capacitance comp_store_capacitance"
    lappend lines "let band = (response / comp_gain)^2" "wrdata $band_file band"

    # preamplifier noise at the latch input
    lappend lines "noise v(xcomp.lat_p, xcomp.lat_n) vinput_p dec $per_decade $start $stop"
    lappend lines "let comp_output_noise = onoise_total" "print comp_output_noise"
    lappend lines ".endc"
    return [join $lines "\n"]
}

# Names that the comparator noise deck prints
proc parameters::comparator_noise_names {} {
    return {comp_gain comp_gain_first comp_input_capacitance comp_store_capacitance comp_output_noise}
}

# Comparator input noise at one decision
# The preamplifier's output noise is referred back by its passband gain. The input capacitors
# sample kT/C on each side, and the first storage capacitors too, referred back by the first stage.
proc parameters::comparator_noise {values celsius} {
    variable boltzmann
    set kelvin [expr {$celsius + 273.15}]
    foreach name {comp_gain comp_gain_first comp_input_capacitance comp_store_capacitance comp_output_noise} {
        if {[dict get $values $name] <= 0.0} {
            error "$name comes out at [dict get $values $name]"
        }
    }
    set preamplifier [expr {[dict get $values comp_output_noise] / [dict get $values comp_gain]}]
    set sampled [expr {sqrt(2.0 * $boltzmann * $kelvin / [dict get $values comp_input_capacitance])}]
    set stored [expr {sqrt(2.0 * $boltzmann * $kelvin / [dict get $values comp_store_capacitance]) / [dict get $values comp_gain_first]}]
    return [dict create total [expr {sqrt($preamplifier ** 2 + $sampled ** 2 + $stored ** 2)}] \
        preamplifier $preamplifier sampled $sampled stored $stored]
}

# DAC output noise that the comparator samples: the OTA's output density weighted by the
# comparator's normalised response, on the same frequency grid
proc parameters::sampled_noise {density band} {
    if {[llength $density] != [llength $band]} {
        error "the noise density has [llength $density] points and the comparator's band [llength $band]"
    }
    set sum 0.0
    set previous {}
    foreach row $density weight $band {
        lassign $row frequency value
        lassign $weight frequency_band gain
        if {abs($frequency - $frequency_band) > 1e-6 * $frequency} {
            error "the noise density and the comparator's band lie on different frequencies"
        }
        if {$value < 0.0 || $gain < 0.0} {
            error "a negative noise density or gain at $frequency Hz"
        }
        set power [expr {$value ** 2 * $gain}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_power
            if {$frequency <= $last_frequency} {
                error "the noise frequencies do not rise"
            }
            set sum [expr {$sum + ($power + $last_power) / 2.0 * ($frequency - $last_frequency)}]
        }
        set previous [list $frequency $power]
    }
    return [expr {sqrt($sum)}]
}

# Names of the parameter file, in order, for a number of gain points
proc parameters::file_names {points} {
    set names {corner seed vcm_v}
    for {set leg 0} {$leg <= 12} {incr leg} {
        lappend names ladder_leg_ohm_$leg
    }
    for {set node 0} {$node <= 10} {incr node} {
        lappend names ladder_series_ohm_$node
    }
    lappend names ladder_rf_p_ohm ladder_rf_n_ohm sub_bias_v
    for {set leg 0} {$leg <= 10} {incr leg} {
        lappend names sub_current_a_$leg
    }
    lappend names ota_gain_points
    for {set point 0} {$point < $points} {incr point} {
        lappend names ota_gain_$point ota_gain_out_v_$point
    }
    lappend names ota_offset_v ota_trim_step_v cmfb_sense_ratio cmfb_offset_v comp_offset_v comp_noise_v dac_noise_v
    return $names
}

# Write the parameter file
proc parameters::write_file {path parameters} {
    set names [file_names [dict get $parameters ota_gain_points]]
    set channel [open $path w]
    puts $channel "# Flecal model parameters, corner [dict get $parameters corner], seed [dict get $parameters seed]"
    foreach name $names {
        set value [dict get $parameters $name]
        if {$name in {corner seed ota_gain_points}} {
            puts $channel "$name $value"
        } else {
            puts $channel [format "%s %.12g" $name $value]
        }
    }
    close $channel
}

# Read a parameter file back, with the model's own rules
proc parameters::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    foreach line [split $text "\n"] {
        if {[string trim $line] eq "" || [string match "#*" [string trimleft $line]]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path: not a name and a value: $line"
        }
        lassign $fields name value
        if {[dict exists $parameters $name]} {
            error "$path: $name is given twice"
        }
        dict set parameters $name $value
    }
    if {![dict exists $parameters ota_gain_points]} {
        error "$path: ota_gain_points is missing"
    }
    set points [dict get $parameters ota_gain_points]
    if {![string is integer -strict $points] || $points < 1 || $points > 9} {
        error "$path: ota_gain_points is $points"
    }
    set names [file_names $points]
    dict for {name value} $parameters {
        if {$name ni $names} {
            error "$path: unknown name $name"
        }
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path: $name is missing"
        }
        set value [dict get $parameters $name]
        if {$name eq "corner"} {
            if {![regexp {^\w+$} $value]} {
                error "$path: the corner is not a word: $value"
            }
        } elseif {$name eq "seed"} {
            if {![string is integer -strict $value]} {
                error "$path: the seed is not an integer: $value"
            }
        } elseif {![string is double -strict $value] || [string match -nocase "*n*" $value]} {
            error "$path: $name is not a number: $value"
        }
    }
    return $parameters
}

# Simulate every block at the run's corner and seed and gather the model's parameters
proc parameters::measure {folder} {
    variable sum_level
    variable vcm
    set vdd [setting SIGNOFF_VDD]
    set parameters [dict create corner [setting SIGNOFF_CORNER] seed [setting SIGNOFF_SEED] vcm_v $vcm]
    set extra [dict create]

    # main ladder and sub-ladder
    puts "parameters: ladder identification and sub-ladder currents"
    write_deck $folder ladder "Flecal ladder identification" [ladder_deck $vdd]
    set values [read_values [run_deck $folder ladder] [ladder_names]]
    set ladder [ladder_identify $values]
    foreach leg [lsearch -all [dict get $ladder legs] *] value [dict get $ladder legs] {
        dict set parameters ladder_leg_ohm_$leg $value
    }
    foreach node [lsearch -all [dict get $ladder series] *] value [dict get $ladder series] {
        dict set parameters ladder_series_ohm_$node $value
    }
    dict set parameters ladder_rf_p_ohm [dict get $ladder rf_p]
    dict set parameters ladder_rf_n_ohm [dict get $ladder rf_n]
    foreach key {reciprocity leg_agreement series_agreement side_difference rebuild} {
        dict set extra ladder_$key [dict get $ladder $key]
    }
    set currents [subladder_currents $values]
    dict set parameters sub_bias_v $sum_level
    foreach leg [lsearch -all $currents *] value $currents {
        dict set parameters sub_current_a_$leg $value
    }

    # OTA in its loop
    puts "parameters: OTA gain, offset, trim and output noise"
    write_deck $folder ota "Flecal OTA in its loop" [ota_deck $vdd dac_noise.txt]
    set ota [ota_analysis [read_values [run_deck $folder ota] [ota_names]]]
    set points [dict get $ota points]
    dict set parameters ota_gain_points [llength $points]
    foreach index [lsearch -all $points *] point $points {
        dict set parameters ota_gain_$index [lindex $point 1]
        dict set parameters ota_gain_out_v_$index [lindex $point 0]
    }
    dict set parameters ota_offset_v [dict get $ota offset]
    dict set parameters ota_trim_step_v [dict get $ota step]
    dict set parameters cmfb_sense_ratio [dict get $ota ratio]
    dict set parameters cmfb_offset_v [dict get $ota sense_offset]
    dict set extra ota_gain [dict get $ota gain]

    # comparator
    puts "parameters: comparator offset after storage"
    write_deck $folder comparator_offset "Flecal comparator offset after storage" [comparator_offset_deck $vdd]
    set offset [comparator_offset [read_values [run_deck $folder comparator_offset] [comparator_offset_names]] $vdd]
    dict set parameters comp_offset_v [dict get $offset offset]
    puts "parameters: comparator noise and the DAC noise that it samples"
    write_deck $folder comparator_noise "Flecal comparator noise" [comparator_noise_deck $vdd comparator_band.txt]
    set noise [comparator_noise [read_values [run_deck $folder comparator_noise] [comparator_noise_names]] [setting SIGNOFF_TEMP]]
    dict set parameters comp_noise_v [dict get $noise total]
    dict set parameters dac_noise_v [sampled_noise [read_table [file join $folder dac_noise.txt]] \
        [read_table [file join $folder comparator_band.txt]]]
    foreach key {preamplifier sampled stored} {
        dict set extra comp_noise_$key [dict get $noise $key]
    }
    return [list $parameters $extra]
}

# Leaf instances of the top cell in its own order, up to the last one that the testbench wires
# The kit draws mismatch in netlist order, so a block meets the same draw here as in the whole
# circuit at the same seed only if every instance ahead of it is there too, and no kit device of
# the testbench comes before them. Instances that the testbench does not wire are tied to ground.
proc parameters::leaf_instances {wired} {
    variable top_file
    if {![file exists $top_file]} {
        error "$top_file is missing"
    }
    set channel [open $top_file r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set inside 0
    set lines {}
    set left [dict keys $wired]
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+flecal\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line] || [llength $left] == 0} {
            break
        }
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set tokens [regexp -all -inline {\S+} [lindex [split $line "$"] 0]]
        set nodes [lsearch -all -inline -not [lrange $tokens 1 end] "*=*"]
        set settings [lsearch -all -inline [lrange $tokens 1 end] "*=*"]
        set name [lindex $tokens 0]
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[dict exists $wired $model]} {
            if {$model ni $left} {
                error "$top_file holds $model twice"
            }
            set connections [dict get $wired $model]
            if {[llength $connections] != [llength $nodes]} {
                error "$model has [llength $nodes] ports in $top_file, the testbench wires [llength $connections]"
            }
            set nodes $connections
            set left [lsearch -all -inline -not -exact $left $model]
        } else {
            set nodes [lrepeat [llength $nodes] 0]
        }
        lappend lines [join [concat $name $nodes $model $settings] " "]
    }
    if {[llength $left] > 0} {
        error "$top_file holds no $left"
    }
    return [join $lines "\n"]
}
