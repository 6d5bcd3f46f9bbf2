# Tests of the real-number model and its testbench
source [file join [file dirname [info script]] testing.tcl]
source [file join [file dirname [info script]] .. model linearity.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set folder [file join $root build tests model]
file mkdir $folder
set image [file join $folder flecal_model_tb.vvp]

# Run the model and return its exit status, output and "name = value" results
proc run_model {args} {
    global image
    set status [catch {exec vvp -n $image {*}$args 2>@1} output]
    set results [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set results $name $value
        }
    }
    return [list $status $output $results]
}

# Run a calibration and return its results and transfer figures
set calibrations [dict create]

proc calibrate {name args} {
    global cases folder calibrations
    set transfer [file join $folder $name.txt]
    file delete $transfer
    puts "     running the model on model_$name.params"
    lassign [run_model +params=[file join $cases model_$name.params] +transfer=$transfer {*}$args] status output results
    if {$status != 0} {
        error "the model failed on model_$name.params:\n$output"
    }
    set figures [dict create]
    foreach which {calibrated uncalibrated} {
        set values [dict get [linearity::read_transfer $transfer] $which]
        dict set figures $which [list [linearity::inl $values] [linearity::dnl $values] $values]
    }
    puts [format "     trim %s, words %s, INL %.3f / %.3f LSB, DNL %.3f / %.3f LSB (calibrated / uncalibrated)" \
        [dict get $results trim_word] \
        [join [lmap k {7 8 9 10 11} {dict get $results word_$k}] " "] \
        [lindex [dict get $figures calibrated] 0] [lindex [dict get $figures uncalibrated] 0] \
        [lindex [dict get $figures calibrated] 1] [lindex [dict get $figures uncalibrated] 1]]
    dict set calibrations $name $results
    return [list $results $figures]
}

# Read a parameter file into a dictionary
proc read_parameters {path} {
    set channel [open $path r]
    set parameters [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\w+)\s+(\S+)\s*$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    close $channel
    return $parameters
}

# Write a parameter file, with some values replaced and some lines dropped or added
proc write_parameters {path parameters {changes {}} {drop {}} {extra {}}} {
    set channel [open $path w]
    puts $channel "# derived from model_nominal.params"
    dict for {name value} $parameters {
        if {$name in $drop} {
            continue
        }
        if {[dict exists $changes $name]} {
            set value [dict get $changes $name]
        }
        puts $channel "$name $value"
    }
    foreach line $extra {
        puts $channel $line
    }
    close $channel
}

# Settled differential output of the nominal ladder with an ideal OTA, from the circuit's equations.
# Every switch drops the same voltage, so the ladder stays binary and its legs act as 2R plus the
# MSB switch. D and T are the differential and total ladder conductances per volt at the summing nodes.
proc ideal_output {parameters code sub} {
    set r [dict get $parameters ladder_series_ohm_0]
    set switch [expr {[dict get $parameters ladder_leg_ohm_11] - 2.0 * $r}]
    set rf [dict get $parameters ladder_rf_p_ohm]
    set unit [expr {[dict get $parameters sub_current_a_0] / [dict get $parameters sub_bias_v]}]
    set level [expr {[dict get $parameters vcm_v] + [dict get $parameters cmfb_offset_v]}]
    set ratio [dict get $parameters cmfb_sense_ratio]
    set d [expr {(2.0 * $code - 4096.0) / ((2.0 * $r + $switch) * 2048.0) + $unit * (2.0 * $sub - 1024.0)}]
    set t [expr {1.0 / ($r + $switch / 2.0) + $unit * 1024.0}]
    return [expr {$level * $rf * $d / (1.0 + $rf * ($t - $d) / 2.0 + $ratio * $rf * $d)}]
}

# Outputs at listed codes with given words
proc listed_outputs {params words codes} {
    global folder
    set list_path [file join $folder codes.txt]
    set channel [open $list_path w]
    puts $channel "# codes"
    puts $channel [join $codes " "]
    close $channel
    lassign [run_model +params=$params "+words=$words" +codes=$list_path] status output results
    if {$status != 0} {
        error "the model failed with +words=$words:\n$output"
    }
    set outputs {}
    foreach code $codes {
        if {![dict exists $results output_${code}_v]} {
            error "no output for code $code:\n$output"
        }
        lappend outputs [dict get $results output_${code}_v]
    }
    return $outputs
}

set nominal_path [file join $cases model_nominal.params]
set nominal [read_parameters $nominal_path]
set ideal_gain [dict create ota_gain_0 1e9 ota_gain_1 1e9 ota_gain_2 1e9 ota_gain_3 1e9 ota_gain_4 1e9 ota_offset_v 0.0]
set lsb 240.6e-6

test "model and testbench compile" {
    if {[catch {exec iverilog -g2012 -o $image [file join $root rtl flecal_seq.sv] \
            [file join $root model flecal_model.sv] [file join $root model flecal_model_tb.sv] 2>@1} message]} {
        error "iverilog: $message"
    }
}

# equations against a hand solution, without calibration
test "ideal OTA: outputs follow the ladder equations, out_p high at code 4095" {
    set params [file join $folder ideal.params]
    write_parameters $params $nominal $ideal_gain
    set codes {0 1 2047 2048 2303 4095}
    set outputs [listed_outputs $params "256 0 0 0 0 0" $codes]
    foreach code $codes output $outputs {
        expect_near $output [ideal_output $nominal $code 512] 1e-8
    }
    expect_near [expr {([lindex $outputs end] - [lindex $outputs 0]) / 4095.0 * 1e6}] 240.6 0.5
}

test "ideal OTA: words reach the sub-ladder through the adder" {
    set params [file join $folder ideal.params]
    write_parameters $params $nominal $ideal_gain
    set codes {127 128 384 2048 2303 3968 4095}
    set outputs [listed_outputs $params "256 1 -2 4 -8 16" $codes]
    foreach code $codes output $outputs sub {512 513 511 528 529 523 523} {
        expect_near $output [ideal_output $nominal $code $sub] 1e-8
    }
    set outputs [listed_outputs $params "256 -64 -64 -64 -64 -64" {3968 4095}]
    expect_near [lindex $outputs 1] [ideal_output $nominal 4095 192] 1e-8
}

test "ideal OTA: the CMFB level scales the output, and its sense ratio follows the equations" {
    set params [file join $folder cmfb.params]
    set codes {0 2048 4095}
    write_parameters $params $nominal [dict merge $ideal_gain {cmfb_offset_v 0.11}]
    set outputs [listed_outputs $params "256 0 0 0 0 0" $codes]
    foreach code {0 4095} output [list [lindex $outputs 0] [lindex $outputs 2]] {
        expect_near [expr {$output / [ideal_output $nominal $code 512]}] 1.2 1e-6
    }
    set changed [dict merge $ideal_gain {cmfb_offset_v 0.11 cmfb_sense_ratio 0.6}]
    write_parameters $params $nominal $changed
    set outputs [listed_outputs $params "256 0 0 0 0 0" $codes]
    foreach code $codes output $outputs {
        expect_near $output [ideal_output [dict merge $nominal $changed] $code 512] 1e-8
    }
}

test "OTA gain table: low gain at negative outputs, held at its ends" {
    set params [file join $folder gain.params]
    write_parameters $params $nominal {ota_gain_points 3 ota_gain_0 1e3 ota_gain_out_v_0 -1.0 ota_gain_1 1e3
        ota_gain_out_v_1 -0.45 ota_gain_2 1e9 ota_gain_out_v_2 -0.44 ota_offset_v 0.0} {ota_gain_3 ota_gain_4 ota_gain_out_v_3 ota_gain_out_v_4}
    set outputs [listed_outputs $params "256 0 0 0 0 0" {0 4095}]
    set shortfall [expr {[lindex $outputs 0] - [ideal_output $nominal 0 512]}]
    puts [format "     code 0 is %.3f mV short of its ideal value at a gain of 1000" [expr {$shortfall * 1e3}]]
    # 0.49 V / 1000 through a noise gain of 1 + Rf/2R is 0.90 mV, and the summing nodes
    # that the CMFB raises take 0.19 mV back
    expect_near [expr {$shortfall * 1e3}] 0.72 0.05
    expect_near [lindex $outputs 1] [ideal_output $nominal 4095 512] 1e-8
}

test "OTA offset: ten trim steps cancel 120 uV, which moves code 0 by -175 uV" {
    set params [file join $folder offset.params]
    write_parameters $params $nominal [dict merge $ideal_gain {ota_offset_v 120e-6}]
    set offset [listed_outputs $params "256 0 0 0 0 0" {0 1365 4095}]
    write_parameters $params $nominal [dict merge $ideal_gain {ota_offset_v 0.0}]
    set trimmed [listed_outputs $params "266 0 0 0 0 0" {0 1365 4095}]
    foreach a $offset b $trimmed {
        expect_near $a $b 1e-12
    }
    # -120 uV between the summing nodes through the same noise gain and CMFB as above
    set shift [expr {([lindex $offset 0] - [ideal_output $nominal 0 512]) * 1e6}]
    puts [format "     120 uV of offset moves code 0 by %.1f uV" $shift]
    expect_near $shift -175.0 15.0
}

# calibration with the default M and noise
test "nominal: words near zero, trim nulls the offset, calibrated INL and DNL under 0.5 LSB" {
    lassign [calibrate nominal] results figures
    expect_near [dict get $results trim_word] [expr {256 - 350.0 / 12.0}] 2.0
    foreach k {7 8 9 10 11} {
        expect_near [dict get $results word_$k] 0 2
    }
    lassign [dict get $figures calibrated] inl dnl values
    expect_near $inl 0.25 0.25
    expect_near $dnl 0.25 0.25
    expect_near [expr {[linearity::lsb $values] / $lsb}] 1.0 0.005
    set sndr [linearity::sndr $values]
    puts [format "     calibrated SNDR %.2f dB" $sndr]
    expect_near $sndr 73.0 3.0
}

test "quiet comparator with 300 uV of offset: offset word -10 steps, trim and words exact" {
    set params [file join $folder quiet.params]
    write_parameters $params $nominal {comp_offset_v 300e-6 comp_noise_v 0.0 dac_noise_v 0.0}
    set transfer [file join $folder quiet.txt]
    lassign [run_model +params=$params +transfer=$transfer] status output results
    expect_near $status 0 0
    # without noise the tracking settles between the two words around the threshold
    expect_near [dict get $results offset_steps] [expr {-300.0 / 30.08}] 0.55
    expect_near [dict get $results trim_word] [expr {256 - 350.0 / 12.0}] 0.5
    foreach k {7 8 9 10 11} {
        expect_near [dict get $results word_$k] 0 0
    }
}

test "MSB carry 1.5 LSB off: word 11 near -12, calibrated INL under 0.5 LSB" {
    lassign [calibrate msb_carry] results figures
    expect_near [dict get $results word_11] -12 2
    lassign [dict get $figures uncalibrated] inl dnl values
    expect_near [lindex [linearity::dnl_profile $values] 2047] 1.5 0.1
    # the end-point line splits a mid-scale step evenly, and the trim residue adds a little
    expect_near $inl 0.75 0.2
    lassign [dict get $figures calibrated] inl dnl values
    expect_near $inl 0.25 0.25
    expect_near [lindex [linearity::dnl_profile $values] 2047] 0.0 0.3
}

test "OTA offset near the end of the trim range: trim word near 498" {
    lassign [calibrate trim_end] results figures
    expect_near [dict get $results trim_word] [expr {256 + 2.9e-3 / 12e-6}] 2.0
    expect_near [lindex [dict get $figures calibrated] 0] 0.25 0.25
}

test "mismatched units: calibrated INL and DNL within the specification's limits" {
    lassign [calibrate mismatch] results figures
    expect_near [lindex [dict get $figures calibrated] 0] 0.5 0.5
    expect_near [lindex [dict get $figures calibrated] 1] 0.4 0.4
}

test "listed codes with the found words repeat the calibrated transfer" {
    set transfer [linearity::read_transfer [file join $folder msb_carry.txt]]
    set results [dict get $calibrations msb_carry]
    set words [join [concat [dict get $results trim_word] [lmap k {7 8 9 10 11} {dict get $results word_$k}]] " "]
    set codes {0 171 1365 2047 2048 2175 2176 2303 2304 2559 2560 2730 3071 3072 3924 4095}
    set outputs [listed_outputs [file join $cases model_msb_carry.params] $words $codes]
    foreach code $codes output $outputs {
        expect_near $output [lindex [dict get $transfer calibrated] $code] 1e-12
    }
    set outputs [listed_outputs [file join $cases model_msb_carry.params] "[dict get $results trim_word] 0 0 0 0 0" $codes]
    foreach code $codes output $outputs {
        expect_near $output [lindex [dict get $transfer uncalibrated] $code] 1e-12
    }
}

test "noise seed: the file's seed by default, another seed moves the result" {
    set default_path [file join $folder nominal.txt]
    set same [file join $folder seed_1.txt]
    set other [file join $folder seed_2.txt]
    lassign [run_model +params=$nominal_path +transfer=$same +noise_seed=1] status output
    expect_near $status 0 0
    lassign [run_model +params=$nominal_path +transfer=$other +noise_seed=2] status output
    expect_near $status 0 0
    set reference [linearity::read_transfer $default_path]
    expect_near [expr {[linearity::read_transfer $same] eq $reference}] 1 0
    expect_near [expr {[linearity::read_transfer $other] eq $reference}] 0 0
}

# Each of these must stop the model with a message and a non-zero exit
proc expect_refusal {what args} {
    lassign [run_model {*}$args] status output results
    if {$status == 0 || ![string match "*FATAL*" $output]} {
        lappend testing::problems "$what: status $status, output: $output"
    } elseif {[dict exists $results trim_word] || [llength [dict keys $results output_*]] > 0} {
        lappend testing::problems "$what: results printed before the stop"
    }
}

test "a missing or unreadable parameter file stops the model" {
    set transfer +transfer=[file join $folder refused.txt]
    expect_refusal "no +params" $transfer
    expect_refusal "missing file" +params=[file join $folder none.params] $transfer
}

test "a missing, repeated, unknown or garbled parameter stops the model" {
    set params [file join $folder broken.params]
    set transfer +transfer=[file join $folder refused.txt]
    foreach {what changes drop extra} {
        "missing name"            {} {ladder_leg_ohm_7} {}
        "missing comparator noise" {} {comp_noise_v} {}
        "repeated name"           {} {} {"ladder_series_ohm_3 20800"}
        "unknown name"            {} {} {"ladder_leg_ohm_13 41600"}
        "gain point beyond count" {ota_gain_points 4} {} {}
        "gain points zero"        {ota_gain_points 0} {} {}
        "gain outputs not rising" {ota_gain_out_v_3 -0.3} {} {}
        "word for a number"       {vcm_v abc} {} {}
        "trailing letters"        {ladder_rf_p_ohm 34666.7x} {} {}
        "two dots"                {ota_offset_v 1.2.3} {} {}
        "bare exponent"           {comp_offset_v 1e} {} {}
        "fractional seed"         {seed 1.5} {} {}
        "negative resistance"     {ladder_series_ohm_0 -20800} {} {}
        "sense ratio above 1"     {cmfb_sense_ratio 1.5} {} {}
        "two values"              {} {} {} 
    } {
        if {$what eq "two values"} {
            write_parameters $params $nominal {} {sub_bias_v} {"sub_bias_v 0.296 0.3"}
        } else {
            write_parameters $params $nominal $changes $drop $extra
        }
        expect_refusal $what +params=$params $transfer
    }
}

test "bad words, code lists or transfer path stop the testbench" {
    set list_path [file join $folder bad_codes.txt]
    set channel [open $list_path w]
    puts $channel "0 12a 4095"
    close $channel
    expect_refusal "garbled code" +params=$nominal_path "+words=256 0 0 0 0 0" +codes=$list_path
    set channel [open $list_path w]
    puts $channel "0 4096"
    close $channel
    expect_refusal "code above 4095" +params=$nominal_path "+words=256 0 0 0 0 0" +codes=$list_path
    set channel [open $list_path w]
    puts $channel "# nothing"
    close $channel
    expect_refusal "empty code list" +params=$nominal_path "+words=256 0 0 0 0 0" +codes=$list_path
    expect_refusal "missing code list" +params=$nominal_path "+words=256 0 0 0 0 0" +codes=[file join $folder none.txt]
    expect_refusal "five words" +params=$nominal_path "+words=256 0 0 0 0" +codes=$list_path
    expect_refusal "seven words" +params=$nominal_path "+words=256 0 0 0 0 0 0" +codes=$list_path
    expect_refusal "garbled word" +params=$nominal_path "+words=256 0 0 0 0 1x" +codes=$list_path
    expect_refusal "word out of range" +params=$nominal_path "+words=256 0 0 64 0 0" +codes=$list_path
    expect_refusal "trim out of range" +params=$nominal_path "+words=512 0 0 0 0 0" +codes=$list_path
    expect_refusal "no transfer path" +params=$nominal_path
}

finish
