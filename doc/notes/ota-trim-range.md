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

## A reference that follows the input pair, not adopted

With no dithering in `cal`, up to one trim step stays between the summing nodes, and at fast
the step is larger than the 15 uV of the trim_residue row. One CI run read -20.6 uV at fast,
seed 2. A reference of the form Vgs/R was designed for it: an NMOS (5 x 6 um) takes 2.5 uA from
one finger of the tail's bias, a follower holds its gate-source voltage across an rppd resistor
(1 x 473 um, about 123 kOhm), and the resistor current feeds the units' diode. The voltage falls
with temperature and is higher at ss than at ff, which cancels most of the pair's 1/T. Without
mismatch, ota_trim gave these ranges and steps on the schematic:

| Corner | Range (uV) | Step (uV) |
|---|---|---|
| tt | -2915 to +2903 | 11.45 |
| slow | -2669 to +2658 | 10.01 |
| fast | -3030 to +3017 | 12.06 |
| ff_low_supply | -3088 to +3075 | 12.03 |
| ss_high_supply | -2569 to +2558 | 10.14 |
| tt_passives_wcs | -2652 to +2640 | 10.40 |
| tt_passives_bcs | -3237 to +3224 | 12.72 |
| ss_passives_bcs | -3259 to +3246 | 12.22 |
| ff_passives_wcs | -2483 to +2472 | 9.82 |

The rppd spread of +-10% (234, 260 and 286 Ohm/sq) is then the limit. With this reference the
whole circuit's operating point in `loop` needed ngspice's transient fallback at tt (code 4095)
and at slow (code 2048, and before each of its AC runs). Nodesets at the reference's own
voltages, more gmin or source steps, longer iteration limits and a 1e12 Ohm shunt on every node
did not help, and the earlier reference converges with the same deck. The reference was
therefore left out, and the trim step at fast stays at 17.9 uV. The residues of the present
draws lie within 8.4 uV at every corner, and the item stands in `signoff/pending`.
