# Full-scale settling slower than 2 us

The settle bench at the typical corner gave 3.6 us (0 to 4095) and 3.1 us (4095 to 0) against a 2 us limit. Adding 2 pF lead capacitors across Rf in a deck raised the phase margin but left the settling at 3.6 us, so ringing is not the cause. After the edge the error falls from 10 mV at 0.5 us to 1 mV at 2.5 us, an exponential tail of about 0.7 us with roughly 1% of the step.

The OTA with the stand-in load, stepped by an equal current into the summing nodes (benches/blocks/ota_step.sp), settles to 0.5 LSB in 0.53 us with no such tail. The slow component therefore comes from the full circuit around the OTA. Suspects are the distributed capacitance of the long sub-ladder and ladder resistors, which is charged by the summing-node excursion during slewing, and the comparator inputs. Two causes were found. The sub-ladder strips of 1 x 2560 um carry about 0.36 pF each to
the substrate. They are now 0.5 x 1280 um, the same resistance with a third of the
capacitance. The trim reference was also still settling, which drifted the gain (see the
note on the trim reference). With both fixed and the lead capacitors in the ladder, the
settle bench gives 2.00 us at tt, with no margin left.

The tail that remained after these fixes came from the sub-ladder and is described in the note on
the sub-ladder settling tail.
