# Differential phase margin low in the full circuit

With the stand-in load (feedback and ladder resistors, 5 pF and 2 pF per output) the differential phase margin was 65 to 73 degrees. The loop bench on the full circuit at the typical corner gave 42.6, 46.0 and 57.0 degrees at codes 0, 2048 and 4095, and the settle bench gave 3.6 us. The ladder switches and wiring put roughly 2 pF on each summing node. With Rf (34.7 kOhm) that places a feedback pole near 2 MHz, which is where the loop crosses unity. At code 0, sum_p has no ladder leg, so the pole is lowest there.

A capacitor from out_p to in_n inside the OTA would be electrically across Rf, but it bypasses the probe that loop.sp places between the summing nodes and the OTA inputs, so the bench could no longer measure the whole loop. The lead capacitor must therefore sit across Rf in flecal_ladder (about 2 pF from out_p to sum_p and from out_n to sum_n). With 2 pF across each Rf added in a deck, the margins became 68.9, 72.3 and 80.7 degrees. The lead capacitors are now part of flecal_ladder, and the loop bench gives 68.1, 71.7 and 82.3 degrees at tt.
