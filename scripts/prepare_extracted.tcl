#!/usr/bin/env tclsh
# Flecal extracted ladder for simulation
#
# Magic writes every switch finger as its own transistor, 8192 in the ladder. This keeps each
# switch as one device of ng fingers, as the schematic has it: the same nets, total width,
# junction areas and every capacitor, with the mismatch of the whole gate area.
#
# Magic also leaves the substrate under each resistor as a floating net, held by a 1e15 Ohm
# resistor. That substrate is the grounded p-substrate, and the floating nets made the whole
# circuit's transient about 40 times slower, so they are tied to the ground net.
#
# Capacitors that join the same two nets are summed into one, which leaves every net's
# capacitance as it was and took about a tenth off the whole circuit's transient.

namespace eval fingers {}

# Value of a SPICE number with its scale suffix
proc fingers::number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Netlist lines with continuations joined
proc fingers::lines {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[string match "+*" $line] && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# Merge the parallel fingers of every MOS instance in a netlist text
proc fingers::merge {text} {
    set output {}
    set groups [dict create]
    foreach line [lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![string match -nocase x* [lindex $words 0]] || ![regexp {_(n|p)mos$} $model]} {
            lappend output [list text $line]
            continue
        }
        lassign $words name drain gate source bulk
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                error "$name: cannot read '$word'"
            }
            dict set parameters $key $value
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$name has no $key"
            }
        }
        set count [expr {[dict exists $parameters ng] ? int([number [dict get $parameters ng]]) : 1}]
        set width [expr {[number [dict get $parameters w]] / $count}]

        # fingers that share nets, model and finger size form one device
        set ends [lsort [list $drain $source]]
        set others [dict remove $parameters w l ng as ad ps pd]
        set key [list $model $gate $bulk $ends [format %.4g $width] [dict get $parameters l] [lsort -stride 2 $others]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source gate $gate bulk $bulk \
                model $model l [dict get $parameters l] others $others fingers 0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
            lappend output [list device $key]
        }
        dict with groups $key {
            incr fingers $count
            foreach area {as ad ps pd} {
                if {[dict exists $parameters $area]} {
                    set $area [expr {[set $area] + [number [dict get $parameters $area]]}]
                }
            }
        }
        dict set groups $key width $width
    }

    # write the merged devices where their first finger stood
    set result {}
    foreach item $output {
        lassign $item kind value
        if {$kind eq "text"} {
            lappend result $value
            continue
        }
        dict with groups $value {
            set line "$name $drain $gate $source $bulk $model"
            append line [format " w=%.6gu l=%s ng=%d" [expr {$width * $fingers * 1e6}] $l $fingers]
            append line [format " as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" \
                [expr {$as * 1e12}] [expr {$ad * 1e12}] [expr {$ps * 1e6}] [expr {$pd * 1e6}]]
            dict for {key setting} $others {
                append line " $key=$setting"
            }
            lappend result $line
        }
    }
    return [join $result "\n"]
}

# Tie the nets that Magic holds by an Rfloat resistor to the ground net
proc fingers::tie_floating {text ground} {
    set floating [dict create]
    foreach line [lines $text] {
        if {[regexp {^Rfloat\S*\s+(\S+)\s+0\s} $line -> net]} {
            dict set floating $net 1
        }
    }
    set result {}
    foreach line [lines $text] {
        if {[string match Rfloat* $line]} {
            continue
        }
        if {[regexp -nocase {^c} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 4} {
                error "cannot read the capacitor '$line'"
            }
            foreach position {1 2} {
                if {[dict exists $floating [lindex $words $position]]} {
                    lset words $position $ground
                }
            }
            if {[lindex $words 1] eq [lindex $words 2]} {
                continue
            }
            set line [join $words " "]
        } elseif {[regexp -nocase {^[a-z]} $line]} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[dict exists $floating $word]} {
                    error "the floating net $word reaches a device: '$line'"
                }
            }
        }
        lappend result $line
    }
    return [list [join $result "\n"] [dict size $floating]]
}

# Sum the capacitors that join the same two nets within each subcircuit
proc fingers::merge_capacitors {text} {
    set block 0
    set sums [dict create]
    set first [dict create]
    set keys {}
    set all [lines $text]
    foreach line $all {
        if {[regexp -nocase {^\.(subckt|ends)\M} $line]} {
            incr block
        }
        set key ""
        if {[regexp -nocase {^c} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 4} {
                error "cannot read the capacitor '$line'"
            }
            lassign $words name one two value
            set key [list $block [lsort [list $one $two]]]
            if {![dict exists $sums $key]} {
                dict set sums $key 0.0
                dict set first $key $name
            }
            dict set sums $key [expr {[dict get $sums $key] + [number $value]}]
        }
        lappend keys $key
    }

    # write each sum where its first capacitor stood
    set result {}
    set written [dict create]
    foreach line $all key $keys {
        if {$key eq ""} {
            lappend result $line
        } elseif {![dict exists $written $key]} {
            dict set written $key 1
            lassign $key block nets
            lappend result [format "%s %s %s %.6g" [dict get $first $key] {*}$nets [dict get $sums $key]]
        }
    }
    return [join $result "\n"]
}

# Read the extraction, write the netlist to simulate
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/prepare_extracted.tcl EXTRACTED OUTPUT GROUND"
        exit 2
    }
    lassign $argv from to ground
    set channel [open $from r]
    set text [read $channel]
    close $channel
    lassign [fingers::tie_floating $text $ground] tied count
    set merged [fingers::merge_capacitors [fingers::merge $tied]]
    set capacitors [regexp -all -line -nocase {^c} $tied]
    set joined [regexp -all -line -nocase {^c} $merged]
    set before [regexp -all -line {^[xX]\S* (?:\S+ ){4}sg13_lv_[np]mos } $text]
    set after [regexp -all -line {^[xX]\S* (?:\S+ ){4}sg13_lv_[np]mos } $merged]
    if {$before == 0} {
        puts stderr "prepare_extracted: $from holds no transistor"
        exit 1
    }
    set channel [open $to w]
    puts $channel "* Generated by scripts/prepare_extracted.tcl from $from"
    puts $channel $merged
    close $channel
    puts "prepare_extracted: $before fingers into $after devices, $capacitors capacitors into $joined, $count floating nets tied to $ground, wrote $to"
}
