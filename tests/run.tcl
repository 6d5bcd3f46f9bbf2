# Flecal own tests
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set build [file join $root build tests]
file mkdir $build
set passed 0
set failed 0
set misses {}

proc count {name ok {detail ""}} {
    global passed failed misses
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL $name $detail"
    }
}

# run a command and return its status and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status $output]
}

# measurement and netlist code
foreach {title script} {
    "calibration figures" test_calmeasure.tcl
    "extracted ladder for simulation" test_prepare_extracted.tcl
} {
    puts "tests: $title"
    lassign [run tclsh [file join $root tests $script]] status output
    puts [join [lsearch -all -inline -not -regexp [split $output "\n"] {^tally}] "\n"]
    if {[regexp {tally: (\d+) (\d+)} $output -> good bad]} {
        incr passed $good
        incr failed $bad
        if {$status != 0 && $bad == 0} {
            count "$script exit status" 0 "exited with $status"
        }
    } else {
        count "$script ran" 0 "no tally"
    }
}

# sequencer against a behavioural DAC, without and with tracking
foreach tracking {0 16} {
    puts "tests: sequencer with M = $tracking"
    set image [file join $build seq_tb_$tracking.vvp]
    lassign [run iverilog -g2012 -P seq_tb.M=$tracking -o $image rtl/flecal_seq.sv tests/seq_tb.sv] status output
    if {$status != 0} {
        count "sequencer M=$tracking compiles" 0 $output
        continue
    }
    lassign [run vvp -n $image] status output
    set checks 0
    foreach line [split $output "\n"] {
        if {[regexp {^(ok  |FAIL) (.*)$} $line -> verdict what]} {
            count "sequencer M=$tracking: $what" [expr {$verdict eq "ok  "}]
            incr checks
        }
    }
    count "sequencer M=$tracking finished its checks" [expr {$status == 0 && $checks == 13}] "status $status, $checks checks"
}

# generated ladder netlists match their generator
puts "tests: ladder netlists against scripts/gen_ladder.tcl"
set committed {}
foreach name {flecal_ladder flecal_subladder} {
    set channel [open [file join $root spice $name.spice] r]
    dict set committed $name [read $channel]
    close $channel
}
lassign [run tclsh [file join $root scripts gen_ladder.tcl]] status output
foreach name {flecal_ladder flecal_subladder} {
    set channel [open [file join $root spice $name.spice] r]
    set fresh [read $channel]
    close $channel
    count "$name.spice is what the generator writes" [expr {$status == 0 && $fresh eq [dict get $committed $name]}] $output
}

# sequencer synthesises
puts "tests: sequencer synthesis"
lassign [run yosys -q -p "read_slang rtl/flecal_seq.sv; synth -top flecal_seq; check -assert; stat" ] status output
count "sequencer synthesises with no latch or check warning" [expr {$status == 0 && ![string match -nocase "*latch*" $output]}] [string range $output 0 500]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
