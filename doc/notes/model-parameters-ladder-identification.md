# Ladder identification for the model

The model bench identifies the main ladder from its ports alone, so it works on the extracted
ladder. Pairs of legs, all others off, give 2x2 impedance matrices whose cross terms are the
resistances from the pair's nodes to vss along the series chain. A state with every leg on, both
summing nodes at 0.296 V and each leg moved alone to sum_p, gives each leg's current as the model
must reproduce it.

## Small-signal legs miss the leg currents

The first cut took every leg and series resistor from the pairs' small-signal matrices. Rebuilt
from those values, the ladder with every leg on overestimated the measured leg currents by 5.4e-4
on bit 11 up to 8.4e-3 on bit 0 (tt, seed 1, extracted ladder), against a tolerance of 1e-5.
After a common gain, that is a carry error of about 0.8 LSB on bit 11. The switches are the cause.
Their resistance depends on the gate-source voltage, which a step of the summing node moves, and
in a pair the small legs carry 300 times their operating current. Gate tunnelling adds a current
that no resistor describes.

The legs' small-signal values are now used only to find the node voltages with every leg on (the
summing level less each leg's resistance times its measured current), and the series chain follows
from those voltages and the currents it carries. The model then reproduces every leg current by
construction, and the chain from the pairs' cross terms serves as the check. Building the chain from
vss upward instead hangs the low nodes on differences of a few uV between sums of 0.3 V: leg 12
came out at 173 kOhm in place of 46 kOhm.

Stepping each on switch's gate together with its summing node cut the difference between a pair's
two cross terms from 3.3e-3 to 5.5e-4 and the spread of the series resistors from the pairs from 4%
to 0.3%.

## Off switches that conduct at fast

At the fast corner the series resistor 0 from the pairs and from the legs differed by 11%. With
only leg 11 on, 0.27 uA flowed into each summing node through the switches of the legs that were
meant to be off. In a pair state the chain carries little current, so the low leg ends sit near
vss, and a switch with its gate at vss then has no gate-source voltage to turn it off at 85 C. The
pair states now hold the off gates at -0.4 V. Leg 11 alone then draws 7.856 uA against 7.854 uA
with every leg on, and the two chains agree within 0.6%. The state with every leg on keeps its off
gates at vss, as in operation, where their leakage is negligible because both summing nodes are at
the same level.

## Convergence of the sweep

All states of both ladders run as one dc sweep. In 3 of 12 samples at slow and fast the sweep
stopped on the branch current of a switch gate's source, which ngspice could not bring within an
abstol of 1e-15 A, and its fallbacks failed too. The first failures came in the states with leg 11
alone, where every other leg is off and the whole chain sits at vss. Leg 11 hangs from vss and
shares no resistor with another leg, so its step is now taken with every other leg on sum_n, and
abstol is 1e-13 A. That still holds the measured currents, 3.5 nA and up, within 3e-5 of
themselves, and all 120 samples of seeds 1 to 40 at tt, slow and fast converge.

## Checks

| Check | Limit | Worst seen |
|---|---|---|
| Cross terms of a pair against their mean | 1% | 0.37% (slow) |
| Each pair's value of a leg against the leg used | 20% | 7.3% (bit 0, slow) |
| Series resistor from the pairs against the chain from the legs, divided by the chain's conditioning | 10% | 2.0% (slow) |
| Current arriving on sum_p against current leaving sum_n when a leg moves | 10% | 0.13% (fast) |
| Rebuilt ladder against the measured leg currents | 1e-5 | 8e-13 |

The worst values are those of seeds 1 to 40 at tt, slow and fast. The conditioning of a series
resistor is the sum of the drops of the legs at its two ends over the voltage across it, about 3 on
every node but the last, because an error in a leg moves the node voltage by the leg's whole drop.
The bench prints the middle two rows as ladder_leg_agreement_pct and ladder_series_agreement_pct.

At slow the two pair values of bit 0 differ by up to 12% (54.0 and 60.8 kOhm in seed 15), while
the leg's current on sum_p and on sum_n at the operating point agree within 6e-5. The spread
belongs to the unit switch's small-signal behaviour at the pair's 0.5 uA, not to the leg in
operation, and the model takes the mean of the two. The p and n switches of one leg differ by their
mismatch, and the model takes the mean of the two currents.
