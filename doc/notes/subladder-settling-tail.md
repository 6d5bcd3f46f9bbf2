# Settling tail from the sub-ladder

After the rising full-scale step the settle bench showed a tail of one time constant, about
0.26 us at tt and 0.29 us at slow, which held the settling at 2.00 us at tt and 2.20 us at slow.
With the sub-ladder taken out of the deck the tail vanished and the settling fell to 0.98 us.

The tail is the slowest mode of the sub-ladder. Its inner nodes rise and fall together and
discharge through their 2R legs, so the time constant is about 2R times the strip capacitance of
one node (1.33 MOhm and about 0.25 pF). At word 512 the legs of bits 0 to 8 and the termination
hang on sum_n. During the rising step the OTA slewed at about 1.3 V/us for 0.3 us, sum_n rose by
120 mV, and the sub-ladder's nodes took up to 70 mV, which they returned into sum_n as a current
of about 100 nA. The falling step moves sum_n less, because the output common-mode excursion
then subtracts from the differential one.

The charge that the sub-ladder takes scales with the area under the summing-node excursion,
which is the output step divided by the OTA's unity-gain frequency while the OTA is linear, and
more while it slews. The sub-ladder keeps its unit, so the fix is a faster OTA. Each attempt
below is the settle deck at tt (and slow where given), schematic, from the same supply ramp.

| Attempt | OTA change | Settling |
|---|---|---|
| 1 | tail 35 uA instead of 17.5 uA, folding currents doubled, GBW 8 MHz | 1.72 us at tt, 1.87 us at slow |
| 2 | as 1 with the Miller capacitors 2/3 the area, GBW 11 MHz | 1.56 us at tt |
| 3 | tail 40 uA, 200 uA output stage, 2.4 pF Miller capacitors, GBW 18 MHz | 1.40 us at tt, 1.52 us at slow |
| 4 | as 3 with a 160 um2 input pair, GBW 33 MHz and a loop unity-gain frequency of 7.7 to 13.7 MHz | 1.31 us at tt, 1.32 us at slow, 1.27 us at fast |

Attempts 1 to 3 used a shortened deck with reltol 1e-4, which read 2.00 us on the landed circuit
like the bench itself. Attempt 4 is the settle bench. The tail now starts near 20 LSB and is
below 0.5 LSB within about 1 us of the step at every corner.

Note that the OTA's GBW with its load is now 28 to 40 MHz over the corners, well above the 4 to
8 MHz of the plan's budget. The loop bench shows phase margins of 66.9 degrees or more
(differential) and 67.9 degrees or more (common mode) at every corner and code.
