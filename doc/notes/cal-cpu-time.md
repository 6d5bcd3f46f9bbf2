# CPU time of the calibration bench

One `cal` run of the first circuit took 2281 s at tt (70,674 accepted timepoints, 251,783
iterations), and 80% of it was matrix load. A small deck of 200 devices puts the cost of one
device evaluation at about 10 us for an sg13_lv transistor (PSP) and 2 us for an rppd unit
(r3_cmc), for every Newton iteration, so the device count and the number of iterations are
the levers. The attempts below are runs of the whole circuit at tt, seed 1.

1. Clock. The analog clock pulse cost ngspice two breakpoints a cycle. Over the first 40 us
   the clock made in the cosimulation top gave 2735 timepoints and 119 s against 7214 and
   238 s (reltol 1e-4, old circuit). The shim hands each output change to ngspice at its
   Verilog time: over 60 strobes the edges lie on the 250 ns grid within 0.007 ns, while the
   analog clock delivered a few of them 6.4 ns late. `cal` checks the grid in every run.
   The shim reports a time reversal whenever ngspice rejects a step that the logic has
   already passed; the grid check shows that no output moved.
2. Devices. The make-before-break drivers of bits 6 to 11 went from 18 to 10 transistors,
   the small legs' drivers to 4 and the sub-ladder's to one inverter, the OTA from 209 to
   106 devices and the comparator's selection logic by 24 transistors: 715 to 304
   transistors in all.
3. Tolerances and integration. With reltol 1e-4 the trim residue read -18.0 uV against
   -7.2 uV at 1e-5, and words 10 and 11 moved by one and three steps (carry errors up to
   0.30 LSB apart), so the tolerances stay. reltol 1e-4 with chgtol 1e-16 reproduced the
   1e-5 trim residue (-7.20 uV) but took as long (1681 s against 1600 s). reltol 3e-5 stopped
   with 'timestep too small' at 170 us. Trapezoidal integration at reltol 1e-5 gave the same
   words as gear and carry errors within 0.001 LSB, with 42,182 timepoints in 1441 s
   against 55,603 in 1751 s (run side by side on a loaded machine).

4. Extracted capacitors. Magic writes the ladder's coupling as 3716 capacitors, many of them
   pieces between the same two nets. Summing those (2259 remain, the same 6934 fF) took the
   first 60 us of a slow cal run from 191.6 to 170.1 s with the same 6870 accepted
   timepoints (`rusage all`: 31,700 iterations, 2042 rejected timepoints, matrix load 132 s
   against 119 s). The words and carry errors of both tt seeds came out the same.

Timepoints gather after the logic's edges: a comparison of ten clocks takes about 460 of
them at 1e-5, about 140 when the code moves back with the store phase, 110 to 190 when it
moves to state A, 125 at the strobe and 40 at the end of the store phase, against 4 to 12 in
a quiet clock. Sixty comparisons make most of the run.

The aim of 6 CPU minutes for one run is not met. In the CI run of commit 0b0daeb on a clean
clone, with 14-clock comparisons, each of the six `cal` runs took 802 to 867 s of ngspice time,
and the whole `.ci/run` took 18.2 minutes of wall time and 115 CPU minutes on 8 cores. The row
stays in the pending list.
