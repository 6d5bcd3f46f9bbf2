# Settle deck time with the extracted ladder

Magic extracts every switch finger as its own sg13_lv_nmos, so the extracted ladder brings 8192 transistors instead of 26, and the whole circuit about 8450 instead of about 280. A trial of the schematic with its fingers written out one per instance in the same way did not finish the settle deck within its 30 minutes at tt. With the time-out raised to 240 minutes, the deck on the extracted ladder finished in 67 CPU minutes (5 minutes on the schematic) and gave 1.986 us at tt, against 1.997 us on the schematic.

A trial netlist, made from the same extraction with the parallel fingers of each switch merged into one instance with m, gave the same 1.986 us at tt, 2.189 us at slow and 1.798 us at fast, in 7 to 8 CPU minutes a corner. It was run as the cell's own extraction in a scratch copy and is not part of the project. Settle took 13 times its schematic time on the extracted ladder, and the other whole-circuit benches can be expected to slow down in the same way until the extraction is made cheaper.
