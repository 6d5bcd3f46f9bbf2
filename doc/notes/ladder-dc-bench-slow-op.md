# Ladder DC bench at the slow corner

ladder_dc first measured each code with an operating point. At the slow corner the op of the thirteen drivers and the ladder did not converge, ngspice fell back to a transient op, and the leg currents came out wrong by up to 18 LSB or missing.

The bench now takes each code from a 2 us transient started with uic and reads the currents at 1.9 us, so no operating point is needed. Note that the fallback is silent apart from the log, so a bench that reads an op at slow should check the log for "Transient op".
