# Tests of the linearity figures
source [file join [file dirname [info script]] testing.tcl]
source [file join [file dirname [info script]] .. model linearity.tcl]

set lsb 244e-6

# Transfer with a given error in LSB at each code, from a script that maps code to error
proc transfer {error_script {scale 1.0}} {
    global lsb
    set values {}
    for {set code 0} {$code < 4096} {incr code} {
        set error [apply [list code $error_script] $code]
        lappend values [expr {$scale * (-0.5 + ($code + $error) * $lsb)}]
    }
    return $values
}

proc write_transfer {path calibrated uncalibrated {skip -1}} {
    set channel [open $path w]
    puts $channel "# code calibrated_v uncalibrated_v"
    set code 0
    foreach value $calibrated raw $uncalibrated {
        if {$code != $skip} {
            puts $channel "$code $value $raw"
        }
        incr code
    }
    close $channel
}

set folder [file join [pwd] build tests linearity]
file mkdir $folder
set path [file join $folder transfer.txt]
set ideal [transfer {expr {0.0}}]

test "ideal ramp: LSB, INL 0 and DNL 0" {
    expect_near [expr {[linearity::lsb $ideal] * 1e6}] 244.0 1e-6
    expect_near [linearity::inl $ideal] 0.0 1e-9
    expect_near [linearity::dnl $ideal] 0.0 1e-9
}

test "a ramp twice as steep has twice the LSB and the same INL" {
    set steep [transfer {expr {0.8 * 4.0 * $code * (4095 - $code) / 4095.0 ** 2}} 2.0]
    expect_near [expr {[linearity::lsb $steep] * 1e6}] 488.0 1e-6
    expect_near [linearity::inl $steep] 0.8 1e-6
}

test "a step of +0.6 LSB at mid-scale" {
    set stepped [transfer {expr {$code >= 2048 ? 0.6 : 0.0}}]
    # the step also raises the end-point LSB by 0.6/4095
    set scale [expr {4095.6 / 4095.0}]
    expect_near [linearity::dnl $stepped] [expr {1.6 / $scale - 1.0}] 1e-9
    expect_near [linearity::dnl $stepped] 0.6 0.001
    expect_near [lindex [linearity::dnl_profile $stepped] 2047] 0.6 0.001
    expect_near [lindex [linearity::dnl_profile $stepped] 100] 0.0 0.001
    expect_near [linearity::inl $stepped] [expr {0.6 * 2047 / 4095.6}] 1e-9
    expect_near [lindex [linearity::inl_profile $stepped] 2047] -0.29988 1e-5
    expect_near [lindex [linearity::inl_profile $stepped] 2048] 0.29988 1e-5
}

test "a bow of 0.8 LSB peaks at mid-scale with its sign" {
    set bowed [transfer {expr {0.8 * 4.0 * $code * (4095 - $code) / 4095.0 ** 2}}]
    expect_near [linearity::inl $bowed] 0.8 1e-6
    expect_near [lindex [linearity::inl_profile $bowed] 2048] 0.8 1e-6
    expect_near [lindex [linearity::inl_profile $bowed] 0] 0.0 1e-9
    expect_near [linearity::dnl $bowed] [expr {0.8 * 4.0 * 4094 / 4095.0 ** 2}] 1e-6
    set sagging [transfer {expr {-0.8 * 4.0 * $code * (4095 - $code) / 4095.0 ** 2}}]
    expect_near [lindex [linearity::inl_profile $sagging] 2048] -0.8 1e-6
}

test "worst of unequal errors, in both orders" {
    set first [transfer {expr {$code == 1000 ? 0.4 : $code == 3000 ? -0.7 : 0.0}}]
    set second [transfer {expr {$code == 1000 ? -0.7 : $code == 3000 ? 0.4 : 0.0}}]
    expect_near [linearity::inl $first] 0.7 1e-9
    expect_near [linearity::inl $second] 0.7 1e-9
    expect_near [linearity::dnl $first] 0.7 1e-9
    expect_near [linearity::dnl $second] 0.7 1e-9
    set first [transfer {expr {$code >= 1000 && $code < 1001 ? 0.3 : $code >= 3000 ? -0.5 : 0.0}}]
    set second [transfer {expr {$code >= 1000 ? -0.5 : $code == 3000 ? 0.3 : 0.0}}]
    expect_near [linearity::dnl $first] 0.5 0.001
    expect_near [linearity::dnl $second] 0.5 0.001
}

test "a falling transfer is refused" {
    set falling [transfer {expr {0.0}} -1.0]
    expect_error {linearity::lsb $falling}
    expect_error {linearity::inl $falling}
    expect_error {linearity::dnl $falling}
    expect_error {linearity::largest {}}
}

test "SNDR of an ideal 12-bit transfer" {
    expect_near [linearity::sndr $ideal] 74.0 0.5
    expect_near [linearity::sndr [transfer {expr {0.0}} 3.0]] 74.0 0.5
}

test "SNDR of a 10-bit staircase is 12 dB lower" {
    # the error of a 4-code staircase on integer codes has a variance of 16/12 codes squared
    set staircase [transfer {expr {4 * ($code / 4) - $code}}]
    expect_near [linearity::sndr $staircase] [expr {[linearity::sndr $ideal] - 10.0 * log10(16.0)}] 0.3
}

test "SNDR with a second harmonic 40 dB below the tone" {
    # 20 codes of second harmonic on a tone of 0.98 * 2047.5 codes
    set amplitude [expr {0.98 * 2047.5}]
    set bend [expr {2.0 * 20.0 / $amplitude ** 2}]
    set bent [transfer [list expr "$bend * (\$code - 2047.5) ** 2"]]
    set expected [expr {10.0 * log10(($amplitude ** 2 / 2.0) / (20.0 ** 2 / 2.0 + 1.0 / 12.0))}]
    expect_near [linearity::sndr $bent] $expected 0.1
    expect_near [linearity::sndr $bent] 40.0 0.2
}

test "transfer file: read back both columns" {
    set raw [transfer {expr {$code == 77 ? 0.25 : 0.0}}]
    write_transfer $path $ideal $raw
    set read [linearity::read_transfer $path]
    expect_near [llength [dict get $read calibrated]] 4096 0
    expect_near [linearity::inl [dict get $read calibrated]] 0.0 1e-9
    expect_near [linearity::inl [dict get $read uncalibrated]] 0.25 1e-9
}

test "transfer file: missing, short, garbled or out of order fails" {
    expect_error {linearity::read_transfer [file join $folder none.txt]}
    write_transfer $path $ideal $ideal 4095
    expect_error {linearity::read_transfer $path}
    write_transfer $path $ideal $ideal 1234
    expect_error {linearity::read_transfer $path}
    write_transfer $path $ideal $ideal
    set channel [open $path a]
    puts $channel "4096 0.5 0.5"
    close $channel
    expect_error {linearity::read_transfer $path}
    set garbled [lreplace $ideal 10 10 0.1x]
    write_transfer $path $garbled $ideal
    expect_error {linearity::read_transfer $path}
    set channel [open $path w]
    puts $channel "0 0.1"
    close $channel
    expect_error {linearity::read_transfer $path}
    set channel [open $path w]
    puts $channel "0 0.1 \{0.2"
    close $channel
    expect_error {linearity::read_transfer $path}
}

# Transistor outputs as gain and offset of the model's, plus residuals in LSB at some codes
proc fit_case {codes residuals} {
    global lsb
    set model {}
    set transistor {}
    foreach code $codes {
        set value [expr {-0.49 + $code * $lsb}]
        set residual [expr {[dict exists $residuals $code] ? [dict get $residuals $code] : 0.0}]
        lappend model $value
        lappend transistor [expr {1.03 * $value + 0.002 + $residual * 1.03 * $lsb}]
    }
    return [list $model $transistor]
}

test "fit of a scaled and shifted copy" {
    set codes {0 171 1365 2047 2048 2175 2176 2303 2304 2559 2560 2730 3071 3072 3924 4095}
    lassign [fit_case $codes {}] model transistor
    expect_near [linearity::fit_error $codes $transistor $model] 0.0 1e-9
}

test "fit error: worst residual in transistor LSB, in both orders" {
    # residuals with zero sum and zero moment, so that the fit leaves them whole
    set codes {0 1000 2000 3000 3500 4095}
    lassign [fit_case $codes {1000 0.4 2000 -0.75 3000 0.25 3500 0.1}] model transistor
    expect_near [linearity::fit_error $codes $transistor $model] 0.75 1e-6
    set reversed [lreverse $codes]
    lassign [fit_case $reversed {1000 -0.4 2000 0.75 3000 -0.25 3500 -0.1}] model transistor
    expect_near [linearity::fit_error $reversed $transistor $model] 0.75 1e-6
}

test "fit error: bad input fails" {
    set codes {0 1000 2000 4095}
    lassign [fit_case $codes {}] model transistor
    expect_error {linearity::fit_error $codes [lrange $transistor 1 end] $model}
    expect_error {linearity::fit_error {1 1000 2000 4095} $transistor $model}
    expect_error {linearity::fit_error $codes [lreplace $transistor 2 2 abc] $model}
    expect_error {linearity::fit_error $codes [lreverse $transistor] $model}
    expect_error {linearity::fit_error $codes $transistor {0.1 0.1 0.1 0.1}}
}

finish
