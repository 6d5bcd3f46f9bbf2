# Flecal datasheet plots
# Run from the project root after `make check`, which leaves the runs of signoff run in build/.
set terminal pngcairo size 800,450 font "DejaVu Sans,10" noenhanced
set grid

cal = "build/signoff/flecal/spec/cal/tt_sample_1/cal_table.txt"
settle = "build/signoff/flecal/spec/settle/tt/settle_wave.txt"

# whole-circuit calibration, differential output
set output "doc/plots/calibration.png"
set title "Calibration and 16 settled codes, tt, mismatch seed 1 (schematic, cal bench)"
set xlabel "time (us)"
set ylabel "out_p - out_n (V)"
plot cal every ::1 using ($1*1e6):($2-$3) with lines lw 1 notitle

# summing-node voltage during the trim searches
set output "doc/plots/summing_nodes.png"
set title "Voltage between the summing nodes during the trim searches, tt, seed 1 (schematic, cal bench)"
set ylabel "sum_p - sum_n (uV)"
set xrange [15:70]
set yrange [-200:200]
plot cal every ::1 using ($1*1e6):(($4-$5)*1e6) with lines lw 1 notitle
unset xrange
unset yrange

# full-scale step
set output "doc/plots/settling.png"
set title "Full-scale step with 5 pF per side, tt (schematic, settle bench)"
set ylabel "out_p - out_n (V)"
plot settle using ($1*1e6):2 with lines lw 1 notitle
