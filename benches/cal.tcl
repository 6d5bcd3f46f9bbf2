# Flecal whole-circuit calibration bench
source [file join [file dirname [info script]] .. scripts calmeasure.tcl]
source [file join [file dirname [info script]] .. model parameters.tcl]
source [file join [file dirname [info script]] .. model linearity.tcl]

# check what signoff hands over
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "cal: $name is not set; run this bench through signoff"
        exit 1
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# build the sequencer and its cosimulation top
puts "cal: compiling the sequencer"
exec iverilog -g2012 -o [file join $folder flecal_cosim.vvp] \
    [file join $root rtl flecal_seq.sv] [file join $root tests flecal_cosim.sv] 2>@1

# write the deck around the signoff header and cells
set deck [open [file join $folder cal.cir] w]
puts $deck "* Flecal calibration at $env(SIGNOFF_CORNER)"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $env(SIGNOFF_NETLIST)"
puts $deck ".include [file join $root spice flecal.spice]"
# The last of the 16 codes is loaded at 289.9 us, after the supply ramp, the wait and the
# calibration with M = 0, and needs a few microseconds of settled samples.
puts $deck ".param tstop=295u"
puts $deck ".include [file join $root benches cal_circuit.spice]"
puts $deck ".end"
close $deck

# run the transient from supply ramp to the last settled code
puts "cal: running ngspice from the supply ramp through calibration to 16 codes"
set started [clock milliseconds]
set failed [catch {exec sh -c "cd '$folder' && exec ngspice -b cal.cir > ngspice.log 2>&1"} message]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set channel [open [file join $folder ngspice.log] r]
set log [read $channel]
close $channel
# The Icarus shim reports a time reversal whenever ngspice rejects a step that the logic has
# already passed. It hands its outputs over at their Verilog times all the same, and the strobe
# check below fails the run if one reached ngspice off the clock grid.
foreach line [split $log "\n"] {
    if {[regexp {^Error: time reversal \([0-9.e+-]+->[0-9.e+-]+\) in Icarus Shim VPI!$} $line]} {
        continue
    }
    if {[regexp -nocase {^\s*(error\M|fatal)|timestep too small|simulation\(s\) aborted|unable to open} $line]} {
        puts stderr "cal: ngspice: [string trim $line]"
        set failed 1
    }
}
if {$failed} {
    puts stderr "cal: the simulation failed ($message); see [file join $folder ngspice.log]"
    exit 1
}
puts "cal: ngspice took $seconds s"

# calibration result as the sequencer reported it
set reported 0
set words [dict create]
foreach line [split $log "\n"] {
    if {[regexp {^\s*(trim_word|offset_steps|word_\d+) = (-?[0-9.]+)\s*$} $line -> name value]} {
        puts "$name = $value"
        dict set words $name $value
        incr reported
    }
}
if {$reported != 7} {
    puts stderr "cal: the sequencer reported $reported of 7 results; it never reached ready"
    exit 1
}

# strobe edges on the clock grid, or the sequencer's outputs reached ngspice late
set edges [calmeasure::rising_edges [calmeasure::read_table [file join $folder strobe_table.txt]] l_strobe [expr {$vdd / 2.0}]]
set spread [calmeasure::phase_spread $edges 250e-9]
puts [format "strobe_edges = %d" [llength $edges]]
puts [format "strobe_spread_ns = %.3f" [expr {$spread * 1e9}]]
if {$spread > 1e-9} {
    puts stderr "cal: the strobe edges spread over [format %.2f [expr {$spread * 1e9}]] ns of the clock period"
    exit 1
}

# settled codes and carry steps
set levels [calmeasure::levels [calmeasure::read_table [file join $folder cal_table.txt]] $vdd]
lassign [calmeasure::carry_errors $levels] lsb errors
foreach code $calmeasure::codes {
    puts [format "output_%d_v = %.7f" $code [lindex [dict get $levels $code] 0]]
}
puts [format "lsb_uv = %.3f" [expr {$lsb * 1e6}]]
dict for {bit error} $errors {
    puts [format "carry_error_bit%d_lsb = %.4f" $bit $error]
}
puts [format "trim_residue_uv = %.2f" [expr {[lindex [dict get $levels 2048] 1] * 1e6}]]
puts [format "ngspice_s = %.1f" $seconds]
puts [format "carry_error_lsb = %.4f" [calmeasure::worst $errors]]

# model of this corner and seed, from its own block simulations, with the words found above
puts "cal: block simulations for the model"
if {[catch {
    lassign [parameters::measure $folder] values extra
    set parameter_path [file join $folder model.params]
    parameters::write_file $parameter_path $values
    set image [file join $folder model.vvp]
    exec iverilog -g2012 -o $image [file join $root rtl flecal_seq.sv] [file join $root model flecal_model.sv] \
        [file join $root model flecal_model_tb.sv] 2>@1
    set code_path [file join $folder model_codes.txt]
    set channel [open $code_path w]
    puts $channel [join $calmeasure::codes \n]
    close $channel
    set found [list [dict get $words trim_word]]
    foreach bit {7 8 9 10 11} {
        lappend found [dict get $words word_$bit]
    }
    puts "cal: running the model at the 16 codes with words $found"
    set output [exec vvp -n $image +params=$parameter_path +words=$found +codes=$code_path 2>@1]
} message]} {
    puts stderr "cal: the model run failed: $message"
    exit 1
}

# settled codes of the model against the transistors, after a common gain and offset fit
set model_outputs {}
set transistor_outputs {}
foreach code $calmeasure::codes {
    if {![regexp -line "^output_${code}_v = (\\S+)\$" $output -> value]} {
        puts stderr "cal: the model printed no output for code $code"
        exit 1
    }
    lappend model_outputs $value
    lappend transistor_outputs [lindex [dict get $levels $code] 0]
    puts [format "model_output_%d_v = %.7f" $code $value]
}
puts [format "model_error_lsb = %.4f" [linearity::fit_error $calmeasure::codes $transistor_outputs $model_outputs]]
