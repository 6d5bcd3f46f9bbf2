# Trim reference still settling during calibration

A full-scale step in the settling bench showed the differential output shrinking by
0.75 mV over the 4 us after the step, and again after the step back. The output common
mode and both summing nodes drifted down together, which is a gain drift that would have
moved every carry comparison. The node behind it was the trim reference `vtr`: about
60 nA through eight stacked NMOS charged the 77 trim unit gates (about 5 pF) and was still
falling 20 us after the supply ramp.

The reference then ran at 1 uA from two NMOS into a diode 16 times wider, so the unit
currents were unchanged and the node settled within the 12 us power-up wait. The present
reference, described in the note on the trim range, runs 2.6 uA at tt into a diode of 60 unit
fingers, and vtr is within 1 mV of its final value 1.9 us after the supply ramp starts.
