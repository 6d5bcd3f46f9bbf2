# Sequencer testbench around the model, and its reset test
set root [pwd]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build seq]}]
file mkdir $folder
source [file join $root tests cases seq_cases.tcl]

# Write a model parameter file
proc write_parameters {path parameters} {
    set channel [open $path w]
    puts $channel "# sequencer case for the model"
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
}

# compile the sequencer, the model and the testbench
puts "seq: compiling tests/seq_tb.sv around the model"
set image [file join $folder seq_tb.vvp]
exec iverilog -g2012 -o $image [file join $root rtl flecal_seq.sv] [file join $root model flecal_model.sv] \
    [file join $root tests seq_tb.sv] 2>@1

# run each case and count its checks, which must all have run
set checks 0
set failures 0
foreach {name parameters plusargs expected} [seq_cases::cases] {
    puts "seq: case $name"
    set path [file join $folder $name.params]
    write_parameters $path $parameters
    set step_uv [expr {[dict get $parameters ota_trim_step_v] * 1e6}]
    if {[catch {exec vvp -n $image +params=$path +trim_step_uv=$step_uv {*}$plusargs 2>@1} output]} {
        puts stderr "seq: case $name stopped: $output"
        exit 1
    }
    set ran 0
    foreach line [split $output "\n"] {
        if {[regexp {^(ok  |FAIL) (.*)$} $line -> verdict what]} {
            incr ran
            if {$verdict eq "FAIL"} {
                incr failures
                puts "seq: $name: FAIL $what"
            }
        }
    }
    set reported ""
    regexp -line {^checks = (\d+)$} $output -> reported
    if {$reported eq "" || $ran != $reported || $ran != $expected} {
        puts stderr "seq: case $name ran $ran checks and reported '$reported', expected $expected"
        exit 1
    }
    incr checks $ran
}

# reset test with every input unknown
puts "seq: reset test"
if {[catch {exec tclsh [file join $root tests seq_reset.tcl] 2>@1} output]} {
    puts stderr "seq: the reset test failed to run: $output"
    exit 1
}
if {![regexp -line {^reset_unknowns = (\d+)$} $output -> unknowns]} {
    puts stderr "seq: the reset test printed no count: $output"
    exit 1
}

puts "checks = $checks"
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
