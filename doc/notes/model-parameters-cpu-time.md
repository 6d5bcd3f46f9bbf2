# CPU time of the model's block simulations

The model bench runs at 40 seeds and three corners, so one run, block simulations and model
together, must stay near 15 CPU seconds. The block simulations run in four ngspice processes.

| Deck | Analyses | CPU at tt, seed 1 |
|---|---|---|
| ladder | one dc sweep over 61 states of both ladders | 1.3 s |
| ota | 5 operating points, one ac point, noise over 61 frequencies | 2.5 s |
| comparator_offset | two transients of 3.25 and 3.33 us | 1.4 s |
| comparator_noise | ac and noise over 61 frequencies | 0.8 s |

The whole parameter part took 5.1 to 7.0 CPU seconds at tt, slow and fast with seeds 1 and 2
(bash time on `tclsh model/model.tcl -parameters` in each sample's folder, user and system). The
same runs measured 7.5 to 8.6 s while the machine was busier.

## What it took to get there

ngspice sets up every device again for each analysis. Sixty-one operating points of the ladder
took 4.9 s, and a dc sweep of 61 points 1.1 s, so the ladder deck drives its switch gates, word
bits and held nodes from behavioural sources that follow one swept state index, each holding its
value around the integer index.

The same sweep through the OTA's states fell into gmin stepping, about 2000 iterations a step,
when every trim bit or both outputs moved at once, and took 7 to 25 s. Quarter steps made it worse,
because a leg with both gates half on has no defined end. The OTA deck therefore keeps one
operating point for each state, each started from the OTA's own node voltages at slow, typical
or fast (about 35 iterations instead of 650 with gmin stepping).

At reltol 1e-8 the operating point at trim word 0 did not converge at all and ngspice spent four
minutes in its fallbacks. At 1e-6 it converges in 35 iterations, and the chord gain at 0.5 V moves
by 0.1%. The noise analysis finds its own operating point and runs at reltol 1e-4.

The blocks that come before a tested block in the top cell must be in its deck for its mismatch
draw (Mismatch draws of the model's block decks), which costs the OTA deck about 1.5 s of parsing
the extracted ladder and evaluating the tied drivers. The first comparator transient stops before
the strobe, which saves 0.5 s, because only the second one's decision is checked.
