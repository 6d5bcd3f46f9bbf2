# Tests of the extracted ladder prepared for simulation
source [file join [file dirname [info script]] testing.tcl]
source [file join [file dirname [info script]] .. scripts prepare_extracted.tcl]

set netlist {* two switches of three and two fingers
.subckt cell a b g1 g2 vss
X0 a g1 b vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X1 b g1 a vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 a b vss rppd l=80u w=1u
X3 a g2 b vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X4 a g1 b vss sg13_lv_nmos ad=57f pd=0.68u
+ as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 b g2 a vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
C0 a b 1.5e-15
.ends cell}

proc device {merged name} {
    foreach line [split $merged "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc parameter {line key} {
    foreach word $line {
        if {[regexp "^$key=(.*)\$" $word -> value]} {
            return [fingers::number $value]
        }
    }
    return ""
}

test "merge: known widths, finger counts and areas" {
    set merged [fingers::merge $netlist]
    set first [device $merged X0]
    expect_near [expr {[parameter $first w] * 1e6}] 0.9 1e-9
    expect_near [parameter $first ng] 3 0
    expect_near [expr {[parameter $first as] * 1e15}] 171.0 1e-6
    expect_near [expr {[parameter $first pd] * 1e6}] 2.04 1e-9
    set second [device $merged X3]
    expect_near [expr {[parameter $second w] * 1e6}] 0.6 1e-9
    expect_near [parameter $second ng] 2 0
    expect_near [llength [regexp -all -inline {sg13_lv_nmos} $merged]] 2 0
}

test "merge: resistors, capacitors and the subcircuit stay" {
    set merged [fingers::merge $netlist]
    expect_near [llength [device $merged X2]] 7 0
    expect_near [llength [device $merged C0]] 4 0
    expect_near [regexp {\.ends cell} $merged] 1 0
}

test "merge: numbers with scale suffixes" {
    expect_near [expr {[fingers::number 57f] * 1e15}] 57.0 1e-9
    expect_near [expr {[fingers::number 1.5meg] * 1e-6}] 1.5 1e-9
    expect_near [expr {[fingers::number 0.68u] * 1e6}] 0.68 1e-9
}

test "merge: a garbled parameter fails" {
    expect_error {fingers::merge "X0 a g b vss sg13_lv_nmos w=0.3u l=0.13u junk"}
    expect_error {fingers::merge "X0 a g b vss sg13_lv_nmos l=0.13u"}
    expect_error {fingers::number 0.3x}
}

set islands {* a resistor over a floating substrate island
.subckt cell a b vss
X0 a b vss rppd l=80u w=1u
C0 island vss 9.8e-15
C1 island a 5e-18
C2 island other 2.5e-15
C3 a b 1e-15
Rfloat0 island 0 1e15
Rfloat1 other 0 1e15
.ends cell}

test "floating nets: tied to ground, their own caps dropped" {
    lassign [fingers::tie_floating $islands vss] tied count
    expect_near $count 2 0
    expect_near [regexp -all {Rfloat} $tied] 0 0
    expect_near [regexp -all -line {^C0 } $tied] 0 0
    expect_near [regexp -all -line {^C2 } $tied] 0 0
    expect_near [regexp -all -line {^C1 vss a 5e-18$} $tied] 1 0
    expect_near [regexp -all -line {^C3 a b 1e-15$} $tied] 1 0
}

test "floating nets: one that reaches a device fails" {
    expect_error {fingers::tie_floating "X0 island b vss rppd l=80u w=1u\nRfloat0 island 0 1e15" vss}
    expect_error {fingers::tie_floating "C0 island\nRfloat0 island 0 1e15" vss}
}

set wiring {* coupling split into pieces, in two subcircuits
.subckt one a b c
C0 a b 1.5e-15
C1 b a 2.5f
C2 a c 1e-16
C3 a b 0.5e-15
.ends one
.subckt two a b
C0 a b 7e-15
.ends two}

test "capacitors: pieces between the same nets summed, in place of the first" {
    set merged [split [fingers::merge_capacitors $wiring] "\n"]
    expect_near [llength [lsearch -all -regexp $merged {^C}]] 3 0
    set first [lindex $merged [lsearch -regexp $merged {^C0 a b}]]
    expect_near [expr {[fingers::number [lindex $first 3]] * 1e15}] 4.5 1e-9
    expect_near [lsearch -regexp $merged {^C0 a b}] 2 0
    expect_near [llength [lsearch -all -regexp $merged {^C2 a c 1e-16$}]] 1 0
}

test "capacitors: the same nets in another subcircuit stay apart" {
    set merged [split [fingers::merge_capacitors $wiring] "\n"]
    set last [lindex $merged [lindex [lsearch -all -regexp $merged {^C0 a b}] end]]
    expect_near [expr {[fingers::number [lindex $last 3]] * 1e15}] 7.0 1e-9
}

test "capacitors: a garbled capacitor fails" {
    expect_error {fingers::merge_capacitors "C0 a b"}
    expect_error {fingers::merge_capacitors "C0 a b 1x"}
    expect_error {fingers::merge_capacitors "C0 a b 1f extra"}
}

finish
