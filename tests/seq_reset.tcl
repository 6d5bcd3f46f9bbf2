# Sequencer reset test
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build seq_reset]}]
file mkdir $folder

proc fail {message} {
    puts stderr "seq_reset: $message"
    exit 1
}

# Compile the sequencer with its test
puts "seq_reset: compiling tests/seq_reset_tb.sv"
set image [file join $folder seq_reset_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image [file join $root rtl flecal_seq.sv] [file join $root tests seq_reset_tb.sv] 2>@1} output]} {
    fail "compile error: $output"
}

# Run it and read its count
puts "seq_reset: running"
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "run error: $output"
}
foreach line [split $output "\n"] {
    if {[string match "unknown *" $line] || [string match "reset released*" $line]} {
        puts "seq_reset: $line"
    }
}
if {![regexp -line {^samples (\d+)$} $output -> samples] || $samples == 0} {
    fail "the test took no samples:\n$output"
}
if {[regexp -all -line {^reset_unknowns } $output] != 1 || ![regexp -line {^reset_unknowns (\d+)$} $output -> count]} {
    fail "the test printed no count:\n$output"
}
puts "seq_reset: $samples samples of every output"
puts "reset_unknowns = $count"
