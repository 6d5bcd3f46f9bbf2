# Ladder switch gate leakage

The first cut built the switches of bits 0 to 6 and the termination from one 10u/0.5u NMOS unit (5 um2), in series below bit 3 and in parallel above it, as design review finding R2 asked. The drops matched, but ladder_dc at tt showed bit 0 carrying -0.43 nA instead of 3.5 nA, an error of -1.1 LSB.

The cause is gate tunnelling current. A 10u/0.5u device with its gate at vdd and its channel at 0.296 V leaks 0.5 nA at tt, 5.6 nA at fast and 0.03 nA at slow (ladder_gate). Nearly all of it leaves through the on switch into the summing node, so a leg of eight series units injects about 4 nA at tt and 45 nA (13 LSB) at fast, and the amount does not follow the bit weight.

The fix is to make every switch of 0.3u/0.13u fingers, one finger on bit 0 and the termination and twice as many on each higher bit (2048 on bit 11). Ron and the leakage then both scale exactly with the leg current, so the drop is the same in every leg and the leakage becomes a gain error. The 5 um2 minimum of R2 cannot be kept, because any unit of that size leaks more than bit 0 carries at fast. Mismatch of the single small device on bit 0 still needs a sampled run to confirm the 10 uV budget.
