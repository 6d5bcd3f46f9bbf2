# OTA latched with both outputs at vdd

The first cut put the first-stage CMFB on the top PMOS loads of the folded cascode. In the stand-in testbench the operating point settled with both outputs near 1.12 V and the summing nodes at 0.61 V. The input pair was starved at that summing-node level, so the NMOS sinks pulled the folded nodes and the first-stage outputs to ground, and the output PMOS devices were fully on. The top loads could not source more than the sinks drew, because their cascode bias limited them, so the state held.

The top loads are now fixed mirrors of the PMOS bias, and the first-stage CMFB trims only part of each NMOS sink (15 of 20 uA). With the input pair off, the fixed sink (5 uA) is always smaller than the top current (about 11 uA), so the first-stage outputs are pulled up and the output CMFB brings the outputs down.
