# Flecal linearity figures
namespace eval linearity {
    variable codes 4096
}

# Read a transfer file: code, calibrated and uncalibrated output in volts, every code once in order
proc linearity::read_transfer {path} {
    variable codes
    if {![file readable $path]} {
        error "no transfer file at $path"
    }
    set channel [open $path r]
    set calibrated {}
    set uncalibrated {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            close $channel
            error "$path:$line_number: expected a code and two outputs: '$line'"
        }
        lassign $line code value raw
        if {![string is integer -strict $code] || $code != [llength $calibrated]} {
            close $channel
            error "$path:$line_number: code '$code' where code [llength $calibrated] belongs"
        }
        foreach number [list $value $raw] {
            if {![string is double -strict $number]} {
                close $channel
                error "$path:$line_number: '$number' is not a number"
            }
        }
        lappend calibrated $value
        lappend uncalibrated $raw
    }
    close $channel
    if {[llength $calibrated] != $codes} {
        error "$path holds [llength $calibrated] codes, not $codes"
    }
    return [dict create calibrated $calibrated uncalibrated $uncalibrated]
}

# End-point LSB of a transfer; a transfer that does not rise is refused
proc linearity::lsb {values} {
    if {[llength $values] < 2} {
        error "a transfer needs at least two codes, got [llength $values]"
    }
    set lsb [expr {([lindex $values end] - [lindex $values 0]) / ([llength $values] - 1.0)}]
    if {!($lsb > 0.0)} {
        error "the output does not rise from the first code to the last (LSB $lsb V)"
    }
    return $lsb
}

# Signed INL of every code and signed DNL of every step, in end-point LSB
proc linearity::inl_profile {values} {
    set lsb [lsb $values]
    set zero [lindex $values 0]
    set profile {}
    set code 0
    foreach value $values {
        lappend profile [expr {($value - $zero) / $lsb - $code}]
        incr code
    }
    return $profile
}

proc linearity::dnl_profile {values} {
    set lsb [lsb $values]
    set profile {}
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        lappend profile [expr {($value - $previous) / $lsb - 1.0}]
        set previous $value
    }
    return $profile
}

proc linearity::largest {profile} {
    if {[llength $profile] == 0} {
        error "no values to pick the largest from"
    }
    set largest 0.0
    foreach value $profile {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
        }
    }
    return $largest
}

proc linearity::inl {values} {
    return [largest [inl_profile $values]]
}

proc linearity::dnl {values} {
    return [largest [dnl_profile $values]]
}

# SNDR of a coherent tone through a transfer, in dB. Signal power is that of the tone's bin,
# noise and distortion are the total variance less the signal.
proc linearity::sndr {values {cycles 1021} {samples 4096} {amplitude 0.98}} {
    set count [llength $values]
    if {$count < 2} {
        error "a transfer needs at least two codes, got $count"
    }
    set middle [expr {($count - 1) / 2.0}]
    set pi [expr {acos(-1.0)}]

    # play the tone through the transfer
    set output {}
    set sum 0.0
    for {set n 0} {$n < $samples} {incr n} {
        set code [expr {round($middle + $amplitude * $middle * sin(2.0 * $pi * $cycles * $n / $samples))}]
        set value [lindex $values $code]
        if {![string is double -strict $value]} {
            error "the transfer has no number for code $code"
        }
        lappend output $value
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $samples}]

    # tone bin and total variance
    set real 0.0
    set imaginary 0.0
    set variance 0.0
    set n 0
    foreach value $output {
        set phase [expr {2.0 * $pi * $cycles * $n / $samples}]
        set deviation [expr {$value - $mean}]
        set real [expr {$real + $deviation * cos($phase)}]
        set imaginary [expr {$imaginary + $deviation * sin($phase)}]
        set variance [expr {$variance + $deviation * $deviation}]
        incr n
    }
    set variance [expr {$variance / $samples}]
    set signal [expr {2.0 * ($real * $real + $imaginary * $imaginary) / ($samples * $samples)}]
    set rest [expr {$variance - $signal}]
    if {!($signal > 0.0) || !($rest > 0.0)} {
        error "no tone or no residue in the output (signal $signal, rest $rest)"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# Largest residual of a gain and offset fit of transistor outputs against model outputs,
# in LSB of the transistors' end-point LSB; codes 0 and 4095 must be among the codes
proc linearity::fit_error {codes transistor model} {
    set count [llength $codes]
    if {$count < 3 || [llength $transistor] != $count || [llength $model] != $count} {
        error "the fit needs three or more codes with one transistor and one model value each\
               ($count codes, [llength $transistor] and [llength $model] values)"
    }
    foreach value [concat $codes $transistor $model] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set low [lsearch -exact -integer $codes 0]
    set high [lsearch -exact -integer $codes 4095]
    if {$low < 0 || $high < 0} {
        error "the codes must include 0 and 4095 for the end-point LSB"
    }
    set lsb [expr {([lindex $transistor $high] - [lindex $transistor $low]) / 4095.0}]
    if {!($lsb > 0.0)} {
        error "the transistor outputs do not rise from code 0 to 4095 (LSB $lsb V)"
    }

    # least squares of transistor = gain * model + offset
    set sum_m 0.0
    set sum_t 0.0
    foreach m $model t $transistor {
        set sum_m [expr {$sum_m + $m}]
        set sum_t [expr {$sum_t + $t}]
    }
    set mean_m [expr {$sum_m / $count}]
    set mean_t [expr {$sum_t / $count}]
    set spread 0.0
    set product 0.0
    foreach m $model t $transistor {
        set spread [expr {$spread + ($m - $mean_m) ** 2}]
        set product [expr {$product + ($m - $mean_m) * ($t - $mean_t)}]
    }
    if {!($spread > 0.0)} {
        error "the model outputs are all equal, so no gain can be fitted"
    }
    set gain [expr {$product / $spread}]
    set offset [expr {$mean_t - $gain * $mean_m}]

    set residuals {}
    foreach m $model t $transistor {
        lappend residuals [expr {($t - $gain * $m - $offset) / $lsb}]
    }
    return [largest $residuals]
}
