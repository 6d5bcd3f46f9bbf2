# Loop bench operating point at the slow corner

The first loop deck held three copies of the whole circuit and rebuilt the top's wiring. Its
operating point did not converge at slow within 30 minutes, and at tt and fast it came only from
ngspice's transient fallback. With one copy of the real top and nodesets on the OTA's nodes
alone, Newton's method, gmin stepping and source stepping still failed at slow, and the
transient fallback stopped with 'timestep too small'.

Op runs of single blocks at slow found two causes. Each leg driver is a cross-coupled pair of
NAND gates, and a pair of drivers alone needed the transient fallback at slow unless its g_p and
g_n had nodesets. The comparator's output latch has a metastable point between its two stable
states, and gmin stepping settled there (q and q_b both at 0.56 V). The deck now sets nodesets
on every driver's g_p and g_n, on both sides of the output latch and on the latch nodes before
it, and on the OTA's inner nodes with their slow, typical and fast values. The operating point
of each code then converges by Newton's method alone at every corner, in about 8 s, and the
whole bench takes about 2.5 minutes a corner.

Once the comparator's input gates had their PMOS wells tied to the signal, the operating point
at slow, code 4095, needed the transient fallback again (`signoff sim signoff/flecal.toml loop
--corner tt,slow,fast`). At that code the outputs sit 0.5 V apart, so the well of one off gate
starts from a forward-biased junction. Nodesets on the comparator's pick and top nodes, which
follow the outputs with sense and swap low, let every code converge by Newton's method again at
tt, slow and fast, and the bench then took about 2 minutes for all three corners on 3 cores.
