# Mismatch draws of the model's block decks

The kit draws every mismatch value as ngspice expands the netlist, in order, from the run's seed.
A block in a deck of its own therefore meets a different draw from the one it meets in the whole
circuit at the same seed. The OTA's offset at tt, seed 1, came out at +123 uV in a deck where it
was the first device, and at -9.9 uV with one bias transistor ahead of it.

The ladder and OTA decks now instantiate the leaf cells in the order of the top cell flecal, up to
the last block that they test, and tie every other instance to ground. No kit device of the
testbench comes before them. The OTA deck closes the OTA's loop with the sample's own ladder and
sub-ladder, which are in the order anyway, and adds the comparator's bias transistor, its input
capacitors and 5 pF on each side after them. The OTA's offset in that deck, -691.2 uV at tt, seed
1, agrees within 1.2 uV with the input voltage less output over gain at the operating point of the
loop bench at code 0 (-692.4 uV), so a model of a seed describes the same sample as the whole
circuit at that seed.

The comparator stays the first device of its two decks, so its offset and noise belong to a
draw of their own. With the ladder, drivers, sub-ladder and OTA ahead of it, the two transients
took 16.7 s instead of about 1.5 s. Burning the draws with resistors whose values call agauss
does not work: one sg13_lv_nmos moves the sequence by an amount that no count of agauss calls
reproduces. The comparator's offset enters the model only through the offset word, which the
calibration subtracts.
