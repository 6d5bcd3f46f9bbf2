# Flecal datasheet plots
# Run from the project root after `make check`, which leaves the runs of signoff run in build/.
set terminal pngcairo size 800,450 font "DejaVu Sans,10" noenhanced
set grid

cal = "build/signoff/flecal/spec/cal/tt_sample_1/cal_table.txt"
settle = "build/signoff/flecal/spec/settle/tt/settle_wave.txt"

# whole-circuit calibration, differential output
set output "doc/plots/calibration.png"
set title "Calibration and 16 settled codes, tt, mismatch seed 1 (cal bench, extracted ladder, other blocks schematic)"
set xlabel "time (us)"
set ylabel "out_p - out_n (V)"
plot cal every ::1 using ($1*1e6):($2-$3) with lines lw 1 notitle

# summing-node voltage during the trim searches
set output "doc/plots/summing_nodes.png"
set title "Voltage between the summing nodes during the trim searches, tt, seed 1 (cal bench, extracted ladder)"
set ylabel "sum_p - sum_n (uV)"
set xrange [15:85]
set yrange [-200:200]
plot cal every ::1 using ($1*1e6):(($4-$5)*1e6) with lines lw 1 notitle
unset xrange
unset yrange

# full-scale step
set output "doc/plots/settling.png"
set title "Full-scale step with 5 pF per side, tt (settle bench, extracted ladder, other blocks schematic)"
set ylabel "out_p - out_n (V)"
plot settle using ($1*1e6):2 with lines lw 1 notitle

# bit-11 carry glitch at slow, from the block deck carry_glitch
# (signoff sim benches/blocks/blocks.toml carry_glitch --corner slow --out build/glitch_slow)
glitch = "build/glitch_slow/spec/carry_glitch/slow/carry_glitch.txt"
set output "doc/plots/carry_glitch_slow.png"
set title "Move from 2047 to 2048 at 12.75 us, strobe at 14.25 us, slow (carry_glitch, schematic)"
set xlabel "time from the move (us)"
set ylabel "mV"
set xrange [-0.25:1.55]
set yrange [-80:20]
set key bottom right
plot glitch using ($1*1e6-12.75):($2*1e3) with lines lw 1 title "out_p - out_n, less its value at the strobe", \
     glitch using ($3*1e6-12.75):($4*1e3) with lines lw 1 title "comparator input less the output", \
     glitch using ($5*1e6-12.75):($6*1e3) with lines lw 1 title "first preamplifier stage", \
     glitch using ($7*1e6-12.75):($8*1e3) with lines lw 1 title "second preamplifier stage"
unset xrange
unset yrange

# differential and common-mode loop gain at the worst corner and code (fast, code 0)
loop = "build/signoff/flecal/spec/loop/fast/loop_code0.txt"
set output "doc/plots/loop_gain.png"
set title "Loop gain at code 0, fast, ladder and 5 pF load (loop bench, extracted ladder, other blocks schematic)"
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set y2label "phase margin at that frequency (deg)"
set logscale x
set xrange [100:1e9]
set yrange [-40:100]
set y2range [0:200]
set ytics nomirror
set y2tics
set key top right
plot loop using 1:2 with lines lw 1 title "differential gain", \
     loop using 3:4 axes x1y2 with lines lw 1 dt 2 title "differential phase margin", \
     loop using 5:6 with lines lw 1 title "common-mode gain", \
     loop using 7:8 axes x1y2 with lines lw 1 dt 2 title "common-mode phase margin"
unset logscale x
unset xrange
unset yrange
unset y2range
unset y2tics
unset y2label
set ytics mirror

# model plots: tclsh doc/plots/model_plots.tcl writes their data into build/plots
load "build/plots/worst.gp"
set output "doc/plots/inl.png"
set title sprintf("INL, %s (model)", worst)
set xlabel "code"
set ylabel "INL (LSB)"
set xrange [0:4095]
set key top right
plot "build/plots/linearity.txt" using 1:2 with lines lw 1 title "before calibration", \
     "build/plots/linearity.txt" using 1:3 with lines lw 1 title "after calibration"

set output "doc/plots/dnl.png"
set title sprintf("DNL, %s (model)", worst)
set ylabel "DNL (LSB)"
plot "build/plots/linearity.txt" every ::1 using 1:4 with impulses lw 1 title "before calibration", \
     "build/plots/linearity.txt" every ::1 using 1:5 with impulses lw 1 title "after calibration"
unset xrange

set output "doc/plots/spectrum.png"
set title sprintf("Calibrated tone, bin 1021 of 4096, 0.98 of full scale, %s (model)", worst)
set xlabel "bin"
set xrange [0:2048]
set ylabel "dBFS"
set yrange [-140:5]
plot "build/plots/spectrum.txt" using 1:2 with lines lw 1 notitle
unset yrange
unset xrange
