# Coupling between the summing nodes

With p and n bus strips alternating across the switch block, the extraction put 443 fF between sum_p and sum_n and about 1.4 pF of wiring on each summing node, against the 150 fF that the schematic had estimated. The strips of the two nodes ran side by side, 2 um apart, for about 85 um in every pair of columns.

The p columns now fill the left half of the block and the n columns its mirror image on the right, so the strips of the two nodes meet only at the centre. The coupling fell to 48 fF and the wiring on each node to 0.87 pF. The output and summing tracks in the channels also got 2 um of space, because sum_p had run next to node0 with 57 fF between them.
