# Trim reference still settling during calibration

A full-scale step in the settling bench showed the differential output shrinking by
0.75 mV over the 4 us after the step, and again after the step back. The output common
mode and both summing nodes drifted down together, which is a gain drift that would have
moved every carry comparison. The node behind it was the trim reference `vtr`: about
60 nA through eight stacked NMOS charged the 77 trim unit gates (about 5 pF) and was still
falling 20 us after the supply ramp.

The reference now runs at 1 uA from two NMOS into a diode 16 times wider, so the unit
currents are unchanged and the node settles within the 12 us power-up wait.
