# Trim range too thin at the slow corner

The trim reference came from the 10 uA input through one 0.5 um nmos finger, mirrored from
5 um fingers, into a diode of 3.5 um fingers for units of 1 um fingers. The ratios were off by
up to 30%, and the trim current did not follow the input pair. ota_trim without mismatch gave
+-2.97 mV at tt, +-4.21 mV at fast and only +-1.80 mV at slow, and at slow words 256 and 257
corrected the same offset (+6.82 and +6.79 uV), so one step was missing.

The reference is now one finger of the tail's own pmos bias (2.5 uA), divided by 4 in an nmos
mirror of 2 um fingers and fed into a diode of 15 fingers of 1 x 10 um, the unit's own finger.
The trim current thus keeps its ratio to the tail current, and the range follows the input
pair's transconductance. It still grows with temperature, because the pair runs near weak
inversion. Bits 0 to 3 and the half step are single 1 um fingers 2 to 16 times the unit length
in place of series stacks, and bits 5 to 8 are one device each with their fingers, which removes
67 devices.

The faster OTA raised the input offset. Its first cut had a sigma of 1.18 mV over mismatch seeds
1 to 20 at tt (benches/blocks/ota_offset.sp), from a 60 um2 input pair and sinks of 2 um long
fingers. Twice the sink fingers gave 1.09 mV, and a 160 um2 input pair 0.78 mV (mean -0.14 mV,
worst -1.88 mV), so 3 sigma is 2.34 mV. The trim current was raised by a third to match the
larger transconductance.

| Corner | trim_low_uv | trim_high_uv | Step |
|---|---|---|---|
| tt | -3673 | +3658 | 14.4 uV |
| slow | -2793 | +2782 | 10.5 uV |
| fast | -4464 | +4444 | 17.9 uV |

Words 255, 256 and 257 give -14.4, +1.2 and +14.4 uV at tt, and the same even steps at slow and
fast. The own rows trim_range_low and trim_range_high hold each end beyond 2.4 mV at every
corner. Note that the step at fast is 17.9 uV, so a search that ends within half a step leaves
up to 9 uV between the summing nodes against the 15 uV of the trim residue row.
