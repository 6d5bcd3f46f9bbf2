# Sequencer cases against a behavioural DAC
set root [pwd]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build seq_cases]}]
file mkdir $folder

# build and run the sequencer test with the default tracking
puts "seq_cases: compiling tests/seq_tb.sv"
set image [file join $folder seq_tb.vvp]
exec iverilog -g2012 -o $image [file join $root rtl flecal_seq.sv] [file join $root tests seq_tb.sv] 2>@1
puts "seq_cases: running"
set output [exec vvp -n $image 2>@1]

# count the checks, which must all have run
set checks 0
set failures 0
foreach line [split $output "\n"] {
    if {[regexp {^(ok  |FAIL) } $line -> verdict]} {
        incr checks
        if {$verdict eq "FAIL"} {
            incr failures
            puts "seq_cases: [string trim $line]"
        }
    }
}
if {$checks != 13} {
    puts stderr "seq_cases: $checks of 13 checks ran"
    exit 1
}
puts "checks = $checks"
puts "failures = $failures"
