# Flecal main ladder layout

# Draw under catch, because Magic stays at its prompt after an uncaught error
if {![info exists drawing]} {
    set drawing [info script]
    if {[catch {source $drawing} message]} {
        puts stderr "flecal_ladder: $message"
        exit 1
    }
    exit 0
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ladder_plan.tcl]
set gds_file [file join $root build layout flecal_ladder.gds]

# sheet resistance in ohms per square, from the kit's typical interconnect technology file
array set sheet {metal5 0.088 metal6 0.018 metal7 0.011}
set bus_limit 0.35

# unit array
set dummies 2
set pitch [expr {$ladder::unit_w + 0.4}]
set half_length [expr {$ladder::unit_l / 2.0}]
set pad_low [expr {$half_length + 0.055}]
set pad_high [expr {$half_length + 0.425}]
set pad_half [expr {$ladder::unit_w / 2.0 - 0.07}]
set tier_half [expr {$half_length + 0.61}]

# channel tracks
set wide_track 1.0
set wide_pitch 1.3
set narrow_track 0.3
set narrow_pitch 0.6

# switch fingers: contact, gate to contact, finger pitch
set finger_w $ladder::finger_w
if {$finger_w < 0.3} {
    error "switch fingers narrower than 0.3 um leave no room for a contact"
}
set finger_l $ladder::finger_l
set finger_pitch [expr {0.38 + $finger_l}]
set line_pitch 0.6
set main_width 10.0
set strip_top_width 2.4

proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {type x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    foreach layer $type {
        paint $layer
    }
}

proc place {cell x y {orientation {}}} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [snap $x]um [snap $y]um
}

proc tag {text type x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c $type
}

proc opposite {side} {
    expr {$side eq "top" ? "bottom" : "top"}
}

# End side of a string that starts on side
proc far_side {side length} {
    expr {$length % 2 ? [opposite $side] : $side}
}

proc distance_of {slot} {
    global slot_distance
    return [lindex $slot_distance $slot]
}

# list the ladder's strings
set code_legs [expr {$ladder::legs - 1}]
set series_count [expr {$ladder::legs - 2}]
set r_units $ladder::r_units
set rf_units $ladder::rf_units

proc node_name {index} {
    global series_count
    expr {$index == $series_count ? "vss" : "node$index"}
}

# give every node a side, from the series strings
set node_side(0) bottom
for {set k 0} {$k < $series_count} {incr k} {
    set node_side([expr {$k + 1}]) [far_side $node_side($k) $r_units]
}

# each string: group start end side length
set strings {}
for {set k 0} {$k < $series_count} {incr k} {
    for {set s 0} {$s < $ladder::r_strings} {incr s} {
        lappend strings [list series$k [node_name $k] [node_name [expr {$k + 1}]] $node_side($k) $r_units]
    }
}
for {set k 0} {$k < $ladder::legs} {incr k} {
    set node [expr {$k == $code_legs ? 0 : $k}]
    set mid_side [far_side $node_side($node) $r_units]
    for {set s 0} {$s < $ladder::r_strings} {incr s} {
        lappend strings [list leg${k}_a [node_name $node] leg${k}_mid $node_side($node) $r_units]
        lappend strings [list leg${k}_b leg${k}_mid leg${k}_end $mid_side $r_units]
    }
}
foreach side {p n} {
    for {set s 0} {$s < $ladder::rf_strings} {incr s} {
        lappend strings [list rf$side out_$side sum_$side top $rf_units]
    }
}

# Place the strings in mirrored pairs of slots around one centre string. A group with an
# odd number of strings shares three slot pairs with a partner group, one string on one
# side balancing two on the other, so that its centroid still falls on the centre.
if {$ladder::r_strings % 2 == 0 || $ladder::r_strings < 3 || $series_count % 2 == 0} {
    error "the placement expects an odd number of series R, each of three or more strings"
}
set leg_pairs $ladder::r_strings
set partner_count [expr {($series_count - 1) / 2}]
set rf_pairs $ladder::rf_strings
set slot_count [expr {$ladder::legs * $leg_pairs + ($ladder::r_strings - 1) / 2 \
    + $partner_count * $ladder::r_strings + $rf_pairs}]

# spread the Rf slots, the last one chosen for the best balance
proc slot_distances {lengths} {
    global r_units
    set distances {}
    set reach [expr {$r_units / 2.0}]
    foreach length $lengths {
        lappend distances [expr {$reach + $length / 2.0}]
        set reach [expr {$reach + $length}]
    }
    return $distances
}

set rf_slots {}
for {set i 0} {$i < $rf_pairs} {incr i} {
    lappend rf_slots [expr {($slot_count * (2 * $i + 1)) / (2 * $rf_pairs)}]
}
set best {}
if {$ladder::rf_strings % 2} {
    set fixed [lrange $rf_slots 0 end-1]
    for {set last [expr {[lindex $fixed end] + 1}]} {$last < $slot_count} {incr last} {
        set lengths [lrepeat $slot_count $r_units]
        foreach slot [concat $fixed $last] {
            lset lengths $slot $rf_units
        }
        set distances [slot_distances $lengths]
        set balance [expr {[lindex $distances $last]}]
        foreach slot $fixed {
            set balance [expr {$balance - [lindex $distances $slot]}]
        }
        if {$best eq "" || abs($balance) < abs([lindex $best 1])} {
            set best [list $last $balance]
        }
    }
    lset rf_slots end [lindex $best 0]
}
set slot_length [lrepeat $slot_count $r_units]
foreach slot $rf_slots {
    lset slot_length $slot $rf_units
}
set slot_distance [slot_distances $slot_length]
set free {}
for {set slot 0} {$slot < $slot_count} {incr slot} {
    if {$slot ni $rf_slots} {
        lappend free $slot
    }
}

# take one slot out of the free list
proc take {slot} {
    global free
    set at [lsearch -exact $free $slot]
    set free [lreplace $free $at $at]
}

# fill the centre and its own slot pair
set centre series0
set group_strings [dict create]
foreach string $strings {
    dict lappend group_strings [lindex $string 0] $string
}
proc pop {group} {
    global group_strings
    set list [dict get $group_strings $group]
    dict set group_strings $group [lrange $list 1 end]
    return [lindex $list 0]
}
set centre_string [pop $centre]
for {set i 0} {$i < ($ladder::r_strings - 1) / 2} {incr i} {
    set slot [lindex $free 0]
    take $slot
    set left($slot) [pop $centre]
    set right($slot) [pop $centre]
}

# fill partner triples: one slot's distance equals the sum of two others
for {set pair 0} {$pair < $partner_count} {incr pair} {
    set first series[expr {2 * $pair + 1}]
    set second series[expr {2 * $pair + 2}]
    set found {}
    foreach near $free {
        foreach other $free {
            if {$other <= $near} continue
            set target [expr {[distance_of $near] + [distance_of $other]}]
            foreach far $free {
                if {$far != $near && $far != $other && abs([distance_of $far] - $target) < 1e-9} {
                    set found [list $far $near $other]
                    break
                }
            }
            if {$found ne ""} break
        }
        if {$found ne ""} break
    }
    if {$found eq ""} {
        error "no balanced slot triple left for $first and $second"
    }
    lassign $found far near other
    foreach slot $found {
        take $slot
    }
    set left($far) [pop $first]
    set right($near) [pop $first]
    set right($other) [pop $first]
    set right($far) [pop $second]
    set left($near) [pop $second]
    set left($other) [pop $second]
    for {set i 3} {$i < $ladder::r_strings} {incr i 2} {
        foreach group [list $first $second] {
            set slot [lindex $free 0]
            take $slot
            set left($slot) [pop $group]
            set right($slot) [pop $group]
        }
    }
}

# Rf: with an odd count the outer slot balances the two inner ones, p and n mirrored
set paired $rf_slots
if {$ladder::rf_strings % 2} {
    lassign [lrange $rf_slots end-2 end] inner middle outer
    set left($outer) [pop rfp]
    set right($inner) [pop rfp]
    set right($middle) [pop rfp]
    set right($outer) [pop rfn]
    set left($inner) [pop rfn]
    set left($middle) [pop rfn]
    set paired [lrange $rf_slots 0 end-3]
}
foreach slot $paired group [lrepeat [llength $paired] rfp rfn] {
    set left($slot) [pop $group]
    set right($slot) [pop $group]
}

# hand out the rest to the legs in turn, so that every leg spans the array
set turn 0
foreach slot $free {
    set leg [expr {$turn % $ladder::legs}]
    set round [expr {$turn / $ladder::legs}]
    set halves [expr {$round % 2 ? "b a" : "a b"}]
    set left($slot) [pop leg${leg}_[lindex $halves 0]]
    set right($slot) [pop leg${leg}_[lindex $halves 1]]
    incr turn
}
set free {}

# number the columns: dummies, left slots, centre, right slots
set active [expr {2 * [tcl::mathop::+ {*}$slot_length] + $r_units}]
set columns [expr {$active + 2 * $dummies}]
set centre_column [expr {$dummies + ($active - 1) / 2}]
set placed {}
set column [expr {$centre_column - $r_units / 2}]
lappend placed [list $centre_string $column]
set left_edge $column
set right_edge [expr {$column + $r_units}]
for {set slot 0} {$slot < $slot_count} {incr slot} {
    set length [lindex $slot_length $slot]
    incr left_edge -$length
    lappend placed [list $left($slot) $left_edge]
    lappend placed [list $right($slot) $right_edge]
    incr right_edge $length
}

# check every group's centroid
set offsets [dict create]
foreach entry $placed {
    lassign $entry string first
    set group [string map {_a {} _b {}} [lindex $string 0]]
    set length [lindex $string 4]
    dict lappend offsets $group [expr {($first + ($length - 1) / 2.0 - $centre_column) * $length}]
    dict lappend offsets $group/units $length
}
set worst_ladder 0.0
set worst_rf 0.0
dict for {group values} $offsets {
    if {[string match */units $group]} continue
    set offset [expr {[tcl::mathop::+ {*}$values] / [tcl::mathop::+ {*}[dict get $offsets $group/units]] * $pitch}]
    if {[string match rf* $group]} {
        set worst_rf [expr {max($worst_rf, abs($offset))}]
    } else {
        set worst_ladder [expr {max($worst_ladder, abs($offset))}]
    }
}
puts [format "array: %d units and %d dummies, centroid offset %.3f um (legs, series R), %.3f um (Rf)" \
    $active [expr {2 * $dummies}] $worst_ladder $worst_rf]
if {$worst_ladder > 1e-6 || $worst_rf > $pitch} {
    error "the array is not common-centroid"
}

# collect pins on the unit heads: net side x
set pins {}
set bridges {}
foreach entry $placed {
    lassign $entry string first
    lassign $string group start end side length
    set x0 [expr {$first * $pitch}]
    lappend pins [list $start $side $x0]
    for {set m 0} {$m < $length - 1} {incr m} {
        set bridge_side [expr {$m % 2 ? $side : [opposite $side]}]
        lappend bridges [list $bridge_side [expr {($first + $m) * $pitch}]]
    }
    lappend pins [list $end [far_side $side $length] [expr {($first + $length - 1) * $pitch}]]
}
for {set d 0} {$d < $dummies} {incr d} {
    foreach column [list $d [expr {$columns - 1 - $d}]] {
        lappend pins [list vss top [expr {$column * $pitch}]]
        lappend pins [list vss bottom [expr {$column * $pitch}]]
    }
}
set tier_left [expr {-$pitch / 2.0}]
set tier_right [expr {($columns - 0.5) * $pitch}]
set centre_x [expr {$centre_column * $pitch}]

# Switch columns. Every finger has its own contact and via stack up to the bus, so the
# drop of a leg's switch still scales with its finger count.
set per_side 0
for {set k 0} {$k < $ladder::legs} {incr k} {
    incr per_side [ladder::fingers $k]
}
set capacity [expr {2 ** int(ceil(log($per_side / 32.0) / log(2)))}]
set capacity [expr {max($capacity, 1)}]
proc by_fingers {a b} {
    set difference [expr {[ladder::fingers $b] - [ladder::fingers $a]}]
    expr {$difference ? $difference : $a - $b}
}
set order {}
for {set k 0} {$k < $ladder::legs} {incr k} {
    lappend order $k
}
set order [lsort -command by_fingers $order]

# fill columns with segments of {leg fingers}
set switch_columns {}
set current {}
set room $capacity
foreach leg $order {
    set left_over [ladder::fingers $leg]
    while {$left_over > 0} {
        set count [expr {min($left_over, $room)}]
        lappend current [list $leg $count]
        incr left_over -$count
        incr room -$count
        if {$room == 0} {
            lappend switch_columns $current
            set current {}
            set room $capacity
        }
    }
}
if {$current ne ""} {
    lappend switch_columns $current
}

proc segment_height {fingers} {
    global finger_pitch
    expr {$fingers * $finger_pitch + 0.38}
}

proc column_height {segments} {
    set height 0.0
    foreach segment $segments {
        set height [expr {$height + [segment_height [lindex $segment 1]] + 1.5}]
    }
    return $height
}

# Pair the columns around bus strips, the p half first and then its mirror image for n.
# The halves meet only at the centre, which keeps the coupling between the summing
# nodes low.
set p_pairs {}
for {set i 0} {$i < [llength $switch_columns]} {incr i 2} {
    lappend p_pairs [list p [lindex $switch_columns $i] [lindex $switch_columns [expr {$i + 1}]]]
}
set pairs $p_pairs
foreach pair [lreverse $p_pairs] {
    lassign $pair side first second
    lappend pairs [list n $second $first]
}

proc column_reach {segments} {
    global finger_w line_pitch
    if {$segments eq ""} {
        return 1.5
    }
    expr {$finger_w + 0.7 + 1.4 + $line_pitch * (2 * [llength $segments] - 1)}
}

set block_width 0.0
set block_height 0.0
foreach pair $pairs {
    lassign $pair side first second
    set block_width [expr {$block_width + [column_reach $first] + [column_reach $second]}]
    set block_height [expr {max($block_height, [column_height $first], [column_height $second])}]
}

# sort the nets into channels
proc leg_sort {a b} {
    set na -1
    set nb -1
    regexp {\d+} $a na
    regexp {\d+} $b nb
    if {$na != $nb} {
        return [expr {$na - $nb}]
    }
    string compare $a $b
}

set top_nets {}
set bottom_nets {}
foreach pin $pins {
    lassign $pin net side
    if {$side eq "top"} {
        lappend top_nets $net
    } else {
        lappend bottom_nets $net
    }
}
set top_nets [lsort -unique $top_nets]
set bottom_nets [lsort -unique $bottom_nets]
set ends {}
set gates {}
for {set k 0} {$k < $ladder::legs} {incr k} {
    lappend ends leg${k}_end
}
foreach side {p n} {
    for {set k 0} {$k < $ladder::legs} {incr k} {
        lappend gates g_$side$k
    }
}
set risers {}
foreach net $top_nets {
    if {$net in $ends || $net eq "vss"} {
        lappend risers $net
    }
}
set ladder_nets {}
foreach net [lsort -command leg_sort $bottom_nets] {
    if {$net ni $ends && $net ne "vss"} {
        lappend ladder_nets $net
    }
}

# Stack the tracks, upward in the top channel and downward in the bottom one. The output
# and summing tracks come first, each with 2 um of space, to keep them away from the
# ladder nodes.
set quiet {out_p out_n sum_p sum_n}
proc quiet_first {nets} {
    global quiet
    set first {}
    set rest {}
    foreach net [lsort -command leg_sort $nets] {
        if {$net in $quiet} {
            lappend first $net
        } else {
            lappend rest $net
        }
    }
    concat $first $rest
}
set y [expr {$pad_high + 1.2}]
foreach net [quiet_first $top_nets] {
    set track(top,$net) [list $y $wide_track]
    set y [expr {$y + $wide_pitch + ($net in $quiet ? 2.0 : 0.0)}]
}
set y [expr {-$pad_high - 1.2}]
foreach net [concat [quiet_first $ladder_nets] $ends] {
    set track(bottom,$net) [list $y $wide_track]
    set y [expr {$y - $wide_pitch - ($net in $quiet ? 2.0 : 0.0)}]
}
set y [expr {$y + $wide_pitch - $wide_track / 2.0 - 0.3 - $narrow_track / 2.0}]
foreach net $gates {
    set track(bottom,$net) [list $y $narrow_track]
    set y [expr {$y - $narrow_pitch}]
}
set y [expr {$y + $narrow_pitch - $narrow_track / 2.0 - 0.3 - $wide_track / 2.0}]
set track(bottom,vss) [list $y $wide_track]
set channel_floor [expr {$y - $wide_track / 2.0}]

# record the pin x positions of every track
proc reach {channel net x} {
    global span
    if {[info exists span($channel,$net)]} {
        lassign $span($channel,$net) low high
        set span($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($channel,$net) [list $x $x]
    }
}

# generate the unit and lead capacitor cells
drc off
set unit_cell [magic::gencell_makecell sg13g2::rppd w $ladder::unit_w l $ladder::unit_l bar 0 guard 0]
set lead_cell [magic::gencell_makecell sg13g2::cap_cmim w $ladder::lead_side l $ladder::lead_side guard 0]
cellname create flecal_ladder
load flecal_ladder

# place units and dummies
for {set column 0} {$column < $columns} {incr column} {
    place $unit_cell [expr {$column * $pitch}] 0
}

# Magic writes no EXTBlock over rppd and leaves gaps in pSD between units, so both are
# given as mask hints over the whole tier.
set hint [format "%s %s %s %s" [snap $tier_left] [snap -$tier_half] [snap $tier_right] [snap $tier_half]]
property MASKHINTS_EXTBLOCK $hint
property MASKHINTS_PSD $hint

# bridge the heads inside each string
foreach bridge $bridges {
    lassign $bridge side x
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect metal2 [expr {$x - $pad_half}] [expr {$sign * $pad_low}] [expr {$x + $pitch + $pad_half}] [expr {$sign * $pad_high}]
}

# join string ends to their tracks
foreach pin $pins {
    lassign $pin net side x
    set sign [expr {$side eq "top" ? 1 : -1}]
    set track_y [lindex $track($side,$net) 0]
    rect metal2 [expr {$x - 0.15}] [expr {$sign * $pad_low}] [expr {$x + 0.15}] [expr {$track_y - $sign * 0.15}]
    rect via2 [expr {$x - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]
    reach $side $net $x
}

# run risers on the left from the top channel to the bottom one
set x [expr {$tier_left - 1.5}]
foreach net $risers {
    set top_y [lindex $track(top,$net) 0]
    set bottom_y [lindex $track(bottom,$net) 0]
    rect metal2 [expr {$x - 0.5}] [expr {$bottom_y - 0.5}] [expr {$x + 0.5}] [expr {$top_y + 0.5}]
    rect via2 [expr {$x - 0.5}] [expr {$top_y - 0.5}] [expr {$x + 0.5}] [expr {$top_y + 0.5}]
    rect via2 [expr {$x - 0.5}] [expr {$bottom_y - 0.5}] [expr {$x + 0.5}] [expr {$bottom_y + 0.5}]
    reach top $net $x
    reach bottom $net $x
    set x [expr {$x - $wide_pitch}]
}

# place lead capacitors beside the tier: top plate to out, bottom plate to sum
set cap_half [expr {$ladder::lead_side / 2.0 + 0.6}]
set cap_p [expr {$x - 2.0 - $cap_half}]
set cap_n [expr {$tier_right + 3.0 + $cap_half}]
foreach side {p n} cap_x [list $cap_p $cap_n] {
    place $lead_cell $cap_x 0
    set out_y [lindex $track(top,out_$side) 0]
    set sum_y [lindex $track(bottom,sum_$side) 0]
    rect metal6 [expr {$cap_x - 1.0}] [expr {$cap_half - 2.0}] [expr {$cap_x + 1.0}] [expr {$out_y + 1.0}]
    rect {via3 via4 via5} [expr {$cap_x - 0.5}] [expr {$out_y - 0.5}] [expr {$cap_x + 0.5}] [expr {$out_y + 0.5}]
    rect metal5 [expr {$cap_x - 1.0}] [expr {$sum_y - 0.5}] [expr {$cap_x + 1.0}] [expr {1.0 - $cap_half}]
    rect {via3 via4} [expr {$cap_x - 0.5}] [expr {$sum_y - 0.5}] [expr {$cap_x + 0.5}] [expr {$sum_y + 0.5}]
    reach top out_$side $cap_x
    reach bottom sum_$side $cap_x
}

# size the switch block under the bottom channel, main buses below it
set block_top [expr {$channel_floor - 3.0}]
set block_bottom [expr {$block_top - $block_height}]
set block_left [expr {$centre_x - $block_width / 2.0}]
set block_right [expr {$block_left + $block_width}]
set main [list [expr {$block_bottom - 2.5 - $main_width}] [expr {$block_bottom - 2.5}]]
set main_y [expr {([lindex $main 0] + [lindex $main 1]) / 2.0}]
set sense(p) [expr {($block_left + $centre_x) / 2.0}]
set sense(n) [expr {($centre_x + $block_right) / 2.0}]
set bus_sheet [expr {1.0 / (1.0 / $sheet(metal5) + 1.0 / $sheet(metal6) + 1.0 / $sheet(metal7))}]

# bus conductor: metal5 to top metal 2, joined by via blocks on a fixed grid
# Magic cuts a via area tile by tile, which breaks the top via spacing where bus areas
# meet, so the vias are drawn as separate blocks. Top metal 2 stays narrow on the strips,
# because wide parallel runs of it need 5 um of space.
proc bus {x1 y1 x2 y2 {top_width {}}} {
    rect {metal5 metal6} $x1 $y1 $x2 $y2
    if {$top_width eq ""} {
        rect metal7 $x1 $y1 $x2 $y2
        set t1 $x1
        set t2 $x2
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        set t1 [expr {$middle - $top_width / 2.0}]
        set t2 [expr {$middle + $top_width / 2.0}]
        rect metal7 $t1 $y1 $t2 $y2
    }
    set grid 3.0
    for {set x [expr {ceil(($t1 + 0.6) / $grid) * $grid}]} {$x + 2.0 <= $t2 - 0.6 + 1e-9} {set x [expr {$x + $grid}]} {
        for {set y [expr {ceil(($y1 + 0.6) / $grid) * $grid}]} {$y + 2.0 <= $y2 - 0.6 + 1e-9} {set y [expr {$y + $grid}]} {
            rect {via5 via6} $x $y [expr {$x + 2.0}] [expr {$y + 2.0}]
        }
    }
}

# one switch column; mirror is -1 for a column right of its strip
proc draw_column {segments axis mirror side} {
    global finger_w finger_l finger_pitch line_pitch block_bottom track lines worst_bus
    global bus_sheet main_width main_y sense strip_width strip_top_width sheet
    set xa [expr {-$finger_w - 0.7}]
    set y0 $block_bottom
    set line 0
    foreach segment $segments {
        lassign $segment leg fingers
        set top [expr {$y0 + [segment_height $fingers]}]

        # draw diffusion and gates
        column_rect $axis $mirror ndiff $xa $y0 [expr {$xa + $finger_w}] $top
        for {set i 0} {$i < $fingers} {incr i} {
            set gate [expr {$y0 + 0.38 + $i * $finger_pitch}]
            column_rect $axis $mirror poly [expr {$xa - 0.45}] $gate [expr {$xa + $finger_w + 0.18}] [expr {$gate + $finger_l}]
        }
        # One contact per diffusion, centred: Magic fills a wider contact area with cuts
        # up to its edge, which would leave no diffusion around them.
        set c1 [expr {$xa + $finger_w / 2.0 - 0.15}]
        set c2 [expr {$c1 + 0.3}]
        for {set i 0} {$i <= $fingers} {incr i} {
            set low [expr {$y0 + 0.04 + $i * $finger_pitch}]
            set high [expr {$low + 0.3}]
            if {$i % 2} {
                column_rect $axis $mirror {ndiffc via1} $c1 $low $c2 $high
            } else {
                column_rect $axis $mirror ndiffc $c1 $low $c2 $high
                column_rect $axis $mirror metal1 $xa $low -0.15 $high
                column_rect $axis $mirror {via1 via2 via3 via4} -0.45 $low -0.15 $high
                column_rect $axis $mirror {metal2 metal3 metal4} -0.45 [expr {$low - 0.1}] -0.15 [expr {$high + 0.1}]
            }
        }

        # strap the drains and jog to their line
        set x_drain [expr {$xa - 0.8 - $line_pitch * $line}]
        set x_gate [expr {$x_drain - $line_pitch}]
        column_rect $axis $mirror metal2 $xa [expr {$y0 + $finger_pitch + 0.04}] [expr {$xa + $finger_w}] [expr {$top + 1.05}]
        column_rect $axis $mirror metal2 [expr {$x_drain - 0.15}] [expr {$top + 0.75}] [expr {$xa + $finger_w}] [expr {$top + 1.05}]
        column_rect $axis $mirror {via2 via3} [expr {$x_drain - 0.15}] [expr {$top + 0.75}] [expr {$x_drain + 0.15}] [expr {$top + 1.05}]
        column_rect $axis $mirror metal3 [expr {$x_drain - 0.15}] [expr {$top + 0.55}] [expr {$x_drain + 0.15}] [expr {$top + 1.05}]

        # contact the gates and jog to their line
        column_rect $axis $mirror poly [expr {$xa - 0.45}] [expr {$y0 + 0.38}] [expr {$xa - 0.25}] [expr {$top + 0.5}]
        column_rect $axis $mirror pc [expr {$xa - 0.5}] [expr {$top + 0.2}] [expr {$xa - 0.2}] [expr {$top + 0.5}]
        column_rect $axis $mirror metal1 [expr {$x_gate - 0.15}] [expr {$top + 0.2}] [expr {$xa - 0.2}] [expr {$top + 0.5}]
        column_rect $axis $mirror {via1 via2 via3} [expr {$x_gate - 0.15}] [expr {$top + 0.2}] [expr {$x_gate + 0.15}] [expr {$top + 0.5}]
        column_rect $axis $mirror {metal2 metal3} [expr {$x_gate - 0.15}] $top [expr {$x_gate + 0.15}] [expr {$top + 0.5}]

        # run both lines up to their tracks
        foreach net [list leg${leg}_end g_$side$leg] x [list $x_drain $x_gate] low [list [expr {$top + 0.75}] [expr {$top + 0.2}]] {
            set track_y [lindex $track(bottom,$net) 0]
            column_rect $axis $mirror metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$track_y + 0.15}]
            column_rect $axis $mirror via3 [expr {$x - 0.15}] [expr {$track_y - 0.15}] [expr {$x + 0.15}] [expr {$track_y + 0.15}]
            reach bottom $net [expr {$axis + $mirror * $x}]
        }

        # add up the bus from the farthest finger to the sense point
        set strip [expr {$strip_width / $sheet(metal5) + $strip_width / $sheet(metal6) \
            + min($strip_width, $strip_top_width) / $sheet(metal7)}]
        set ohms [expr {($top - $main_y) / $strip + $bus_sheet * abs($axis - $sense($side)) / $main_width}]
        if {![info exists worst_bus($side,$leg)] || $ohms > $worst_bus($side,$leg)} {
            set worst_bus($side,$leg) $ohms
        }

        set y0 [expr {$top + 1.5}]
        incr line 2
    }
}

proc column_rect {axis mirror type x1 y1 x2 y2} {
    rect $type [expr {$axis + $mirror * $x1}] $y1 [expr {$axis + $mirror * $x2}] $y2
}

# draw the pairs from left to right
set x $block_left
set ties [list $x]
foreach pair $pairs {
    lassign $pair side first second
    set axis [expr {$x + [column_reach $first]}]
    set strip_left [expr {$x + 1.0}]
    set x [expr {$axis + [column_reach $second]}]
    set strip_right [expr {$x - 1.0}]
    set strip_width [expr {$strip_right - $strip_left}]
    draw_column $first $axis 1 $side
    draw_column $second $axis -1 $side
    bus $strip_left [lindex $main 0] $strip_right [expr {$block_top + 0.5}] $strip_top_width
    lappend ties $x
}

# tie the substrate between pairs, with a metal1 line over the block
set tie_top [expr {$block_top + 1.0}]
foreach tie $ties {
    rect ptap [expr {$tie - 0.15}] $block_bottom [expr {$tie + 0.15}] [expr {$block_top + 0.3}]
    rect ptapc [expr {$tie - 0.15}] [expr {$block_bottom + 0.1}] [expr {$tie + 0.15}] [expr {$block_top + 0.2}]
    rect metal1 [expr {$tie - 0.15}] $block_bottom [expr {$tie + 0.15}] $tie_top
}
set vss_x [expr {$block_right + 3.0}]
rect metal1 [expr {$block_left - 0.15}] [expr {$block_top + 0.5}] [expr {$vss_x + 0.25}] $tie_top
rect via1 [expr {$vss_x - 0.25}] [expr {$block_top + 0.5}] [expr {$vss_x + 0.25}] $tie_top
set vss_y [lindex $track(bottom,vss) 0]
rect metal2 [expr {$vss_x - 0.25}] [expr {$block_top + 0.5}] [expr {$vss_x + 0.25}] [expr {$vss_y + 0.15}]
rect via2 [expr {$vss_x - 0.25}] [expr {$vss_y - 0.25}] [expr {$vss_x + 0.25}] [expr {$vss_y + 0.25}]
reach bottom vss $vss_x

# draw the main buses, each joined to its Rf track by a riser beside the block
set riser(p) [expr {$block_left - 1.5}]
set riser(n) [expr {$block_right + 1.5}]
bus [expr {$riser(p) - 1.0}] [lindex $main 0] [expr {$centre_x - 1.0}] [lindex $main 1]
bus [expr {$centre_x + 1.0}] [lindex $main 0] [expr {$riser(n) + 1.0}] [lindex $main 1]
foreach side {p n} {
    set x $riser($side)
    set sum_y [lindex $track(bottom,sum_$side) 0]
    rect metal4 [expr {$x - 0.5}] [lindex $main 0] [expr {$x + 0.5}] [expr {$sum_y + 0.5}]
    rect via3 [expr {$x - 0.5}] [expr {$sum_y - 0.5}] [expr {$x + 0.5}] [expr {$sum_y + 0.5}]
    rect via4 [expr {$x - 0.5}] [expr {[lindex $main 0] + 0.5}] [expr {$x + 0.5}] [expr {[lindex $main 1] - 0.5}]
    reach bottom sum_$side $x
}

# draw the tracks; labelled ones reach past their last via
set labelled [concat $gates vss out_p out_n]
foreach name [array names span] {
    lassign [split $name ,] channel net
    lassign $span($name) low high
    lassign $track($channel,$net) y width
    if {$net in $gates} {
        set low [expr {min($low, $block_left - 3.0)}]
    }
    if {$net in $labelled} {
        set low [expr {$low - 1.5}]
    }
    rect metal3 [expr {$low - 0.5}] [expr {$y - $width / 2.0}] [expr {$high + 0.5}] [expr {$y + $width / 2.0}]
    set left_end($channel,$net) [expr {$low - 0.2}]
}

# label the ports
foreach net [concat $gates vss] {
    tag $net metal3 $left_end(bottom,$net) [lindex $track(bottom,$net) 0]
}
foreach net {out_p out_n} {
    tag $net metal3 $left_end(top,$net) [lindex $track(top,$net) 0]
}
tag sum_p metal7 $sense(p) $main_y
tag sum_n metal7 $sense(n) $main_y

# report and write the GDS
set worst 0.0
foreach name [array names worst_bus] {
    if {$worst_bus($name) > $worst} {
        set worst $worst_bus($name)
        set worst_name $name
    }
}
lassign [split $worst_name ,] side leg
puts [format "bus: worst %.3f Ohm from leg %d to sum_%s (limit %.2f)" $worst $leg $side $bus_limit]
if {$worst > $bus_limit} {
    error "the summing buses exceed $bus_limit Ohm"
}

select top cell
lassign [box values] llx lly urx ury
puts [format "size: %.1f x %.1f um" [expr {$urx - $llx}] [expr {$ury - $lly}]]
file mkdir [file dirname $gds_file]
gds write $gds_file
puts "wrote [file join build layout flecal_ladder.gds]"
