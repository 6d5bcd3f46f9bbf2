# OTA open-loop gain stuck near 77 dB

With a plain NMOS cascode on the folded nodes the stand-in testbench gave 68 dB, then 77 dB after the PMOS cascode was brought into saturation. The NMOS cascode and sinks run in weak inversion, where DIBL sets their output resistance (Early voltage of 2 to 5 V even at l=4u), so the NMOS side of the first-stage output was only about 3.5 MOhm.

Each NMOS cascode gate is now driven by a one-transistor gain-boost stage (nboosta/nboostb, 1 uA each) that senses the folded node. This also sets the folded nodes near 0.27 V. The stand-in gain rose to 99 dB at the typical and slow corners.
