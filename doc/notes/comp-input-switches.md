# Comparator input switches

The comparator takes its input through two levels of switches. The first level picks the DAC outputs (sense low) or the summing nodes (sense high) onto pick_p and pick_n, and the second level passes the pair to top_p and top_n straight (swap low) or crossed (swap high). The input capacitors sit behind top_p and top_n. While store is high, g1p and g1n are held at vref by the reset switches and shorted to each other by a third switch.

| Device | Size | Where it conducts | Resistance at slow |
|---|---|---|---|
| Output and swap gates, PMOS | 16u (4 fingers of 4 um), L 0.13u, well tied to the side away from the capacitors | 0.5 to 0.8 V | 2.6 kOhm at 0.56 V |
| Output and swap gates, NMOS | 4u, L 0.13u | 0.3 to 0.5 V | 2.1 kOhm at 0.43 V |
| Summing-node switch, NMOS only | 2u, L 0.13u | 0.3 V | 1.4 kOhm |
| Reset switches to vref | 0.3u, L 0.13u | 0.31 V | 15 kOhm |
| Short between g1p and g1n | 1u, L 0.13u | 0.31 V | 3.5 kOhm |

The resistances are operating points at 1 uA through one device at the slow corner (ss, 1.08 V, -40 C), from a probe deck that is not kept in the project. The comparator has 74 transistors, one fewer than before.

## Cause

The outputs of the OTA sit at 0.557 V. At the slow corner the NMOS of each gate then has 0.52 V of gate drive and its threshold is raised by 0.56 V of source-to-body voltage, so it is off (980 kOhm for 2u). The PMOS, with its well at vdd, has 0.52 V of source-to-body voltage and was left at 35 kOhm for 4u. With two such gates in series and the two reset switches (15 kOhm each, in series for a differential step), comp_input reads a time constant of 240 ns at slow. The store phase then ended before state B had settled on the capacitors.

## Fix

Each PMOS of the output and swap gates now has its well tied to its own source side (in_p or in_n for the first level, pick_p or pick_n for the swap), which removes the body effect and cuts its resistance by 3.6 times. Its width went from 4u to 16u, built from 4 um fingers, because single fingers wider than about 12 um gain little in this model and a 24u finger conducts less than a 12u one (21 kOhm at 0.56 V, slow, against 3.4 kOhm, and 1.7 kOhm for six 4 um fingers). The NMOS went from 2u to 4u for the low end of the output range. The summing nodes at 0.3 V are switched by an NMOS alone, because a PMOS does not conduct there.

The short between g1p and g1n removes most of the reset switches from the differential path. It is kept at 1u. A 3u short gave 15.9 ns at slow instead of 19.1 ns, but its charge at the end of the store phase splits between the sides by the input levels, and it moved the threshold by up to 10 uV between vb 0 and vb +-0.25 V at ss_passives_bcs. The 1u short moves it by up to 2.5 uV there (see below).

The two levels were kept, because one level with decoded controls needs four NOR gates and their inverters, about 17 transistors more in the calibration transient.

## Time constants

The comp_input deck (benches/blocks/comp_input.sp) holds the store phase, steps the selected source by 20 mV differentially and reads the time constant at top_p - top_n from the crossings of 20% and 2% of the step. The outputs are at 0.557 V behind 1 kOhm and 5 pF, as in comp_offset, and the summing nodes at 0.30 V behind 100 Ohm. Swap high and swap low gave the same figure in every case, so each cell below holds both. Every figure is from the schematic without mismatch. Before is the two-level design with 2u and 4u gates, after is the design above.

| Corner | Outputs, before (ns) | Summing nodes, before (ns) | Outputs, after (ns) | Summing nodes, after (ns) |
|---|---|---|---|---|
| tt | 22.4 | 13.6 | 8.3 | 3.4 |
| slow | 239.8 | 39.3 | 19.1 | 9.5 |
| fast | 11.8 | 8.4 | 6.8 | 2.2 |
| ff_low_supply | 19.4 | 14.2 | 7.3 | 3.6 |
| ss_high_supply | 22.6 | 12.8 | 9.4 | 3.1 |
| tt_passives_wcs | 26.4 | 15.9 | 9.2 | 3.9 |
| tt_passives_bcs | 19.0 | 11.5 | 7.4 | 2.9 |
| ss_passives_bcs | 180.3 | 25.5 | 14.2 | 6.1 |
| ff_passives_wcs | 15.4 | 11.1 | 8.4 | 2.7 |

The crossings ran through benches/blocks/crossed.toml. At the ends of the output range at slow (`--at out_level=0.43,0.68`), the outputs' time constant is 17.1 and 11.7 ns after, against 72.5 and 67.9 ns before. The slowest path is now 19.1 ns at slow, under the 30 ns that the store phase allows.

## Charge from the swap

In the OTA trim search the swap toggles between the store and compare phases with sense high. comp_input toggles it in the compare phase with both summing nodes at 0.30 V and integrates the current that each summing node draws from its source. The net charge 0.45 us after an edge is at most 0.05 fC at tt, 0.04 fC at slow and 0.35 fC at fast, as before (0.09, 0.06 and 0.33 fC), because each summing node sees one gate turn off and one turn on. The largest excursion within that time grew with the gates, from 4.3 to 15.9 fC at tt, from 3.4 to 11.7 fC at slow and from 4.3 to 17.2 fC at fast (18.1 fC at ss_high_supply). It has the same sign on both summing nodes, so the OTA sees it as a common-mode kick 1.5 us before the strobe. Its effect on the trim residue has not been simulated in the whole circuit yet.

## Comparator figures

comp_offset now follows the sequencer's new timing: store until 1.5 us, the code move and its glitch at 1.75 us, the strobe at 3.25 us, and each transient ends at 3.33 us. The offset and glitch figures below are the worst of seeds 1 to 10 (`signoff sim signoff/flecal.toml comp_offset --corner tt,slow,fast`), from the schematic.

| Figure | Corner | Before, old timing | Before, new timing | After, new timing | Limit |
|---|---|---|---|---|---|
| Offset after storage (uV) | tt | 18.5 | 18.5 | 18.5 | 100 |
| | slow | 12.5 | 12.5 | 13.3 | 100 |
| | fast | 30.8 | 29.0 | 28.7 | 100 |
| Glitch shift (uV) | tt | 1.91 | 1.94 | 1.93 | 12 |
| | slow | 1.09 | 0.53 | 0.54 | 12 |
| | fast | 7.41 | 7.42 | 7.27 | 12 |
| Offset before storage (uV) | tt | 2642 | 2642 | 4066 | printed |
| | slow | 2733 | 2733 | 4242 | printed |
| | fast | 2580 | 2581 | 3905 | printed |

The before runs with the new timing were made without the solver options named under Caveats. Note that the seeds draw a different mismatch after the change, because the kit's mismatch follows the order of the devices, and the offset before storage differs for that reason. The new timing passes the same draws through the old design, which isolates the effect of the timing.

Without mismatch, comp_offset at the six crossings now finds thresholds that depend on the DAC level: the worst offset after storage over vb 0, +-0.125 and +-0.25 V is 3.5 uV at ss_passives_bcs, 1.9 uV at ss_high_supply and 1.4 uV or less at the others, against 1.06 uV or less before. The threshold at vb 0 is 1 uV in both, which is the search's resolution. The glitch shift is at most 6.8 uV (ff_low_supply), as before.

comp_noise at tt reads 81.5 uV rms against 83.8 uV before. The preamplifier part fell from 51.2 to 47.4 uV, with less series resistance ahead of the input capacitors, and kT/C is unchanged. Supply power at tt (power, whole circuit) is 0.820 mW before and after.

## Caveats

- Each tied well adds its capacitance to the substrate on the DAC outputs and on pick_p and pick_n. The schematic does not model it, so check the time constants again once the block is drawn.
- The PMOS junctions to a tied well are forward biased by up to the difference between the two outputs (0.25 V) when a swap gate is off. That leakage flows from one driven node to another, and it did not show in comp_offset at fast.
- comp_offset sets chgtol=1e-16 and gmin=1e-13 again (Comparator offset search stopped at the strobe edge).
