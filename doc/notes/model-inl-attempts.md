# Calibrated INL of the model: three attempts

The rows inl and dnl hold the calibrated INL within 1.0 LSB and the DNL within 0.8 LSB over
40 mismatch instances at tt, slow and fast. The model takes its parameters from the block
simulations of each instance (`model/model.tcl`), with the extracted ladder unless a run below
says otherwise. Each attempt below was run with `signoff sim` on the `model` bench, 40 seeds.

## Attempt 1: the sequencer as planned, M = 16

| Corner | inl over 1.0 LSB | dnl over 0.8 LSB | Worst INL | word_11 |
|---|---|---|---|---|
| tt | 28 of 40 | 28 of 40 | 6.85 LSB | -64 to 63 |
| slow | 20 of 40 | 12 of 40 | 3.11 LSB | |
| fast | 40 of 40 | 37 of 40 | 7.86 LSB | |

The block simulations give a decision noise of about 270 uV rms at tt (comparator 81 uV with
kT/C, DAC output noise of 182 uV sampled in each phase), 208 uV at slow and 370 uV at fast,
where the plan assumed 60 uV. A search step is 30 uV. With 16 tracking comparisons the offset
word spread by 3.6 steps rms, and its error grows 16 times into word 11 because every carry is
measured against the stored words below it (Offset-word noise grows into the carry words). Word
11 saturated in many instances, and the carries beyond its range bent the transfer curve.

## Attempt 2: M = 256

With 256 tracking comparisons (calibration 7.41 ms) word 11 stayed within its range at
every corner (-39 to 54), and the DNL row is met at tt (worst 0.43 LSB). Three instances at each corner still
miss the INL row (tt 1.35, slow 1.36, fast 1.35 LSB at worst). Each has a smooth bow that peaks
near mid-scale, and the instances are those with the largest difference between the two
feedback resistors (0.25% in seed 14 at tt, against a sigma of 0.088% over the 40 seeds).

The CMFB holds the output common mode, so with Rf_p unequal to Rf_n the summing-node voltage,
and with it every leg current, moves across the code range by G ΔRf x / (2 + G Rf) with
G Rf = 5/3. A difference of 0.25% gives about 1.1 LSB of bow. The sense resistors (one
5 x 2000 um strip each, ratio within 1.2e-4 of one half) add about a tenth of that.

## Attempt 3: Rf of six strings of ten units

Each Rf was rebuilt from six parallel strings of ten units (60 units, the same 5/3 R), so its
mismatch halves. With the schematic ladder at tt the worst calibrated INL over the 40 seeds went
from 1.22 LSB (one instance over 1.0 LSB) to 0.72 LSB, and the worst DNL stayed at 0.42 LSB.

The change is not adopted yet. The layout script draws each string from its top track to its
bottom track, so it places only strings of an odd number of units, and a string of ten units
ends on the side it started from (`make layout` stops at the missing bottom track of sum_p).
The ladder must be redrawn with strings folded back to the summing bus, extracted and checked
again before the whole circuit can use it, so the inl row stays in `signoff/pending` with its
best figure from attempt 2.
