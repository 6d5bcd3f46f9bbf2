# Model plot data from the last signoff run
# Run from the project root after `make check`; gnuplot then draws doc/plots/plots.gp.
source [file join [file dirname [info script]] .. .. model linearity.tcl]

set spec [file join build signoff flecal spec]
set out [file join build plots]
file mkdir $out

# find the instance with the largest calibrated INL
set channel [open [file join $spec values.csv] r]
set worst ""
set largest -1.0
while {[gets $channel line] >= 0} {
    set fields [split $line ,]
    if {[lindex $fields 0] eq "inl" && [lindex $fields 2] > $largest} {
        set largest [lindex $fields 2]
        set worst [lindex $fields 1]
    }
}
close $channel
if {![regexp {^(\w+) sample (\d+)$} $worst -> corner sample]} {
    error "values.csv holds no inl row"
}
puts "model_plots: worst calibrated INL $largest LSB at $corner, instance $sample"
set transfer [linearity::read_transfer [file join $spec model ${corner}_sample_$sample transfer.txt]]

# write INL and DNL before and after calibration
set calibrated [dict get $transfer calibrated]
set uncalibrated [dict get $transfer uncalibrated]
set channel [open [file join $out linearity.txt] w]
puts $channel "# code inl_uncalibrated inl_calibrated dnl_uncalibrated dnl_calibrated (LSB)"
set code 0
foreach raw [linearity::inl_profile $uncalibrated] cal [linearity::inl_profile $calibrated] \
    raw_step [concat 0 [linearity::dnl_profile $uncalibrated]] cal_step [concat 0 [linearity::dnl_profile $calibrated]] {
    puts $channel "$code $raw $cal $raw_step $cal_step"
    incr code
}
close $channel

# Discrete Fourier transform of a power-of-two list of reals, radix 2
proc fft {values} {
    set count [llength $values]
    set bits [expr {int(round(log($count) / log(2)))}]
    if {(1 << $bits) != $count} {
        error "fft needs a power of two, got $count"
    }
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset re $reversed [lindex $values $index]
    }
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set start 0} {$start < $count} {incr start $size} {
            for {set k 0} {$k < $half} {incr k} {
                set angle [expr {-2.0 * $pi * $k / $size}]
                set c [expr {cos($angle)}]
                set s [expr {sin($angle)}]
                set top [expr {$start + $k}]
                set bottom [expr {$top + $half}]
                set br [lindex $re $bottom]
                set bi [lindex $im $bottom]
                set tr [expr {$br * $c - $bi * $s}]
                set ti [expr {$br * $s + $bi * $c}]
                set ar [lindex $re $top]
                set ai [lindex $im $top]
                lset re $top [expr {$ar + $tr}]
                lset im $top [expr {$ai + $ti}]
                lset re $bottom [expr {$ar - $tr}]
                lset im $bottom [expr {$ai - $ti}]
            }
        }
    }
    return [list $re $im]
}

# play the calibrated tone of the SNDR figure and write its spectrum in dB of full scale
set samples 4096
set cycles 1021
set middle 2047.5
set pi [expr {acos(-1.0)}]
set tone {}
for {set n 0} {$n < $samples} {incr n} {
    set code [expr {round($middle + 0.98 * $middle * sin(2.0 * $pi * $cycles * $n / $samples))}]
    lappend tone [lindex $calibrated $code]
}
lassign [fft $tone] re im
set full [expr {[lindex $calibrated end] - [lindex $calibrated 0]}]
set channel [open [file join $out spectrum.txt] w]
puts $channel "# bin dBFS (full scale is a sine of amplitude half the span from code 0 to 4095)"
for {set bin 1} {$bin < $samples / 2} {incr bin} {
    set amplitude [expr {2.0 * hypot([lindex $re $bin], [lindex $im $bin]) / $samples}]
    puts $channel "$bin [expr {20.0 * log10(max($amplitude, 1e-15) / ($full / 2.0))}]"
}
close $channel
set channel [open [file join $out worst.gp] w]
puts $channel "worst = \"$corner, instance $sample, calibrated INL $largest LSB\""
close $channel
puts "model_plots: wrote [file join $out linearity.txt], spectrum.txt and worst.gp"
