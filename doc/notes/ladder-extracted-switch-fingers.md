# Settle deck time with the extracted ladder

Magic extracts every switch finger as its own sg13_lv_nmos, so the extracted ladder brings 8192
transistors instead of 26. With them the settle deck took 67 CPU minutes at tt, against 5 minutes
on the schematic, and gave 1.986 us against 1.997 us.

Magic also leaves the p-substrate under each of the 367 resistor strips as a floating net, held
by a 1e15 Ohm resistor and coupled to its neighbours by a few femtofarads. With the fingers
merged but these nets floating, 20 us of the whole-circuit calibration bench ran for more than
six minutes without finishing; with them tied to vss it took 51 s, against 43 s on the
schematic.

Fix: `make extract` runs `signoff extract` on `layout/extract.toml`, then
`scripts/prepare_extracted.tcl` merges the parallel fingers of each switch into one device of
ng fingers (the form of the schematic, with the mismatch of the whole gate area) and ties the
floating substrate nets to vss. Both configurations name the result as the ladder's
extraction. signoff's pex check holds it against the schematic, and it keeps 6934 of Magic's
11426 fF of wiring capacitance.
