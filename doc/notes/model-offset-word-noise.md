# Offset-word noise grows into the carry words

The model runs the sequencer with M = 16 and draws the comparator's noise at every decision
with an rms of sqrt(comp_noise_v^2 + 2 dac_noise_v^2). With 80 uV and 30 uV that is 90 uV, or
three sub-ladder steps of 30 uV. After 16 tracking comparisons the offset word is typically off
by one or two steps, and this error does not stay in one word.

Each stored word is the found word less the offset word, and each carry is measured against a
code that already carries the stored words of the calibrated bits below it. An error e in the
offset word therefore appears as -e in word 7, -2e in word 8, -4e in word 9, -8e in word 10 and
-16e in word 11. The transfer stays linear, because every major carry of bits 7 to 11 is then
off by the same -e/8 LSB and the end-point line takes the common part. The range of the words
is what suffers: word 11 holds the sum of its own error, the errors of the words below and 16
times the offset word's error, within -64 to 63 steps.

The nominal case (tests/cases/model_nominal.params, no mismatch) was run with noise seeds 1
to 20:

| M | Offset word | Word 11 | Calibrated INL | Calibrated DNL |
|---|---|---|---|---|
| 16 | -3.0 to +1.0 steps | -35 to +29 steps | 0.14 to 0.57 LSB | 0.11 to 0.46 LSB |
| 32 | -2.5 to +0.5 steps | -23 to +38 steps | 0.10 to 0.40 LSB | 0.11 to 0.36 LSB |

Without noise the same case gives words of zero, an offset word of -0.5 steps against a
comparator offset of one step, and an INL of 0.08 LSB. Over the 20 seeds word 11 spreads by
18 steps rms at M = 16 and 13 steps at M = 32. The ladder's own spread of word 11 (1.7 LSB,
or 14 steps, sigma) adds to that, so the range of -64 to 63 steps holds about 2.8
sigma, and a saturated word 11, with the INL error that follows it, can occur among the
120 instances of the three corners. The model takes the equations as written and does not
change this. A longer offset search than the carry searches would reduce the spread.
