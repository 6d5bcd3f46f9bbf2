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
