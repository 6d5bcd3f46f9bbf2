# Calibrated carry steps at the typical corner

The carry_step_typical row (worst calibrated carry step within 0.5 LSB, two mismatch seeds,
tt) was missed in the first whole-circuit runs. Each attempt below is a `cal` run at tt with
seeds 1 and 2, on the schematic.

1. First run, 8-clock comparison with the strobe 0.75 us after the code change: worst
   0.93 LSB (bits 10 and 11 from 0.53 to 0.93 LSB, the same sign in both seeds). The
   differential output was still ringing at the strobe, because the differential phase
   margin at code 0 was 43 degrees with 2 pF of switch capacitance on each summing node.
   Fix: lead capacitors across Rf (margin 68 degrees at code 0) and the strobe moved after a
   full 1 us compare phase.
2. Second run: worst 1.00 LSB, errors growing with the bit (0.06, 0.15, 0.40, 0.66 and 1.00
   LSB for bits 7 to 11) and equal in both seeds. The store phase ended on the same clock
   edge that moved the code, so the comparator's sampling switches opened while the carry
   glitch (12 to 30 mV on the output) had already started. Fix: one guard clock between the
   end of the store phase and the move to state A.
3. Third run, with the guard clock, as part of one `signoff run` on a clean clone: worst
   1.00 LSB at tt with exactly the same words as before (trim 284, words 0, 1, 2, 9 and 27
   at seed 1), 1.45 LSB at slow and 0.13 LSB at fast. The sampling race was therefore not
   the cause. The error tracks the speed of the corner, so the output, or the comparator's
   preamplifier recovering from the carry glitch (12 to 30 mV at its input, with a gain near
   100 and a bandwidth under 1 MHz), is not settled 1 us after each code change.

A trial that is not part of the product doubled the store and compare phases (8 clocks
each, 18 clocks per comparison) and ran `cal` at tt with seed 1 only, outside signoff. The
worst carry step fell from 0.88 to 0.09 LSB (bits 7 to 11: -0.09, -0.05, 0.00, -0.04 and
-0.07 LSB), and word 11 from 27 to 4. This confirms that the comparisons were not settled.
The trial was not adopted yet, because it lengthens every cal run by about 80% and it was
not run at seed 2 or at the other corners.

The row stays in the pending list. The next step is to adopt longer comparison phases, or a
faster recovery of the comparator and the OTA from the carry glitch, and to run both seeds
at every corner.

## After the review of the first circuit

The review traced the errors to the comparator: its reset is open when the code moves, and
the preamplifier kept the move's glitch until the strobe.

4. Comparator preamplifier at 2.2 to 3.1 MHz with a two-stage latch (a 24 mV, 0.3 us glitch
   now moves its threshold by at most 7.7 uV), drivers sized with their switches, schematic
   ladder: 0.16 LSB worst at tt, seed 1 (reltol 1e-5). The sized drivers had made the glitch
   larger (37 mV), see `leg-driver-carry-glitch.md`.
5. The same small driver on every leg (glitch 8.5 mV at tt), the extracted ladder and the
   faster OTA: 0.34 and 0.27 LSB at tt, seeds 1 and 2 (`signoff sim ... cal --corner tt`).
6. Whole `signoff run` of commit 4571dbe: 0.22 and 0.27 LSB at tt, 0.40 and 0.42 LSB at
   slow, 0.18 and 0.13 LSB at fast. Both carry rows are met at every corner.
7. The next CI run, with plain drivers on the small legs, missed carry_step at slow (0.51 LSB,
   seed 2). The 100 ns output samples of that run show why. After each move to state A the
   output rose with a time constant of about 0.25 us and still lacked about 30 uV at the
   strobe, and after each move back to state B it was still drifting at the end of the store
   phase. At slow the comparator's input followed the output with a lag of about 0.24 us as
   well, 196 uV below it at the store end of the bit-11 search (seed 1). The offset search
   sees none of this, because its code does not move. With store and compare phases of
   1.5 us (14 clocks a comparison) the same runs give 0.11 and 0.06 LSB at tt, 0.07 and
   0.17 LSB at slow and 0.11 and 0.09 LSB at fast (`signoff sim ... cal --corner
   tt,slow,fast --samples 2`, extracted ladder).
