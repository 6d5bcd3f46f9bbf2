# Cosimulation stalls on a wide output port

The first whole-circuit transient made no progress: ngspice sat in the Icarus shim's step
function at the first output change, even with the analog blocks replaced by resistors.
The cosimulation top had one 42-bit output vector. A sweep of small modules showed that
ivlng (ngspice 45) stalls on an output port wider than 32 bits once most of its bits move,
while the same logic on two narrower ports runs (3.5 s for the whole 222 us sequence with
resistors in place of the analog blocks).

The cosimulation top now splits its outputs into two ports of 21 bits, `out_high` and
`out_low`, which the deck lists in that order. Note also that the shim takes the vector
file from `sim_args` in lower case, so the file name must be lower case, and that the first
element of an XSPICE vector maps to the most significant bit of the Verilog port.
