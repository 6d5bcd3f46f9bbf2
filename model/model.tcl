# Flecal model bench
source [file join [file dirname [info script]] parameters.tcl]

set root [pwd]
set parameters_only [expr {"-parameters" in $argv}]

# Run a tool, its output into a log; fail on its exit status
proc run_logged {folder log args} {
    set path [file join $folder $log]
    if {[catch {exec {*}$args > $path 2>@1} message]} {
        error "[lindex $args 0] failed ($message); see $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

if {[catch {
    set folder [parameters::setting SIGNOFF_DIR]
    if {!$parameters_only} {
        foreach file {model/flecal_model.sv model/flecal_model_tb.sv model/linearity.tcl} {
            if {![file exists [file join $root $file]]} {
                error "$file is missing"
            }
        }
    }
    puts "model: block simulations at [parameters::setting SIGNOFF_CORNER], seed [parameters::setting SIGNOFF_SEED]"

    # parameters from this sample's blocks
    lassign [parameters::measure $folder] values extra
    set path [file join $folder model.params]
    parameters::write_file $path $values
    parameters::read_file $path
    puts "model: parameters in $path"

    # datasheet figures of the blocks
    figure ota_gain_db [expr {20.0 * log10([dict get $extra ota_gain])}] %.2f
    figure ota_offset_uv [expr {[dict get $values ota_offset_v] * 1e6}] %.2f
    figure ota_trim_step_uv [expr {[dict get $values ota_trim_step_v] * 1e6}] %.3f
    figure cmfb_offset_mv [expr {[dict get $values cmfb_offset_v] * 1e3}] %.3f
    figure comp_offset_uv [expr {[dict get $values comp_offset_v] * 1e6}] %.2f
    figure comp_noise_uv [expr {[dict get $values comp_noise_v] * 1e6}] %.2f
    figure dac_noise_uv [expr {[dict get $values dac_noise_v] * 1e6}] %.2f
    figure ladder_leg_agreement_pct [expr {[dict get $extra ladder_leg_agreement] * 100.0}] %.3f
    figure ladder_series_agreement_pct [expr {[dict get $extra ladder_series_agreement] * 100.0}] %.3f
    if {$parameters_only} {
        exit 0
    }

    # compile and run the model with the sequencer
    puts "model: compiling"
    set image [file join $folder model.vvp]
    run_logged $folder iverilog.log iverilog -g2012 -o $image \
        [file join $root rtl flecal_seq.sv] [file join $root model flecal_model.sv] [file join $root model flecal_model_tb.sv]
    puts "model: calibrating and sweeping every code"
    set transfer [file join $folder transfer.txt]
    set log [run_logged $folder vvp.log vvp -n $image +params=$path +transfer=$transfer]
    foreach line [split $log "\n"] {
        if {[regexp -nocase {\m(error|fatal)\M} $line]} {
            error "the model reported: [string trim $line]"
        }
    }

    # words that the sequencer found
    set words [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(trim_word|offset_steps|word_(?:7|8|9|10|11)) = (-?\d+(?:\.\d+)?)\s*$} $line -> name value]} {
            if {[dict exists $words $name]} {
                error "the model reported $name twice"
            }
            dict set words $name $value
        }
    }
    foreach name {trim_word offset_steps word_7 word_8 word_9 word_10 word_11} {
        if {![dict exists $words $name]} {
            error "the model did not report $name; it never reached ready"
        }
        puts "$name = [dict get $words $name]"
    }

    # linearity before and after calibration
    source [file join $root model linearity.tcl]
    set curves [linearity::read_transfer $transfer]
    figure inl_raw_lsb [linearity::inl [dict get $curves uncalibrated]]
    figure inl_cal_lsb [linearity::inl [dict get $curves calibrated]]
    figure dnl_cal_lsb [linearity::dnl [dict get $curves calibrated]]
    figure sndr_cal_db [linearity::sndr [dict get $curves calibrated]] %.2f
} message]} {
    puts stderr "model: $message"
    exit 1
}
