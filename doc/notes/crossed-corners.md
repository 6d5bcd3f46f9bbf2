# Crossed corners

Each block's shortest deck ran once at the crossings that the specification's ranges allow,
outside CI, on the schematic without mismatch, through `benches/blocks/crossed.toml`
(`signoff sim benches/blocks/crossed.toml BENCH --corner CROSSING`). The crossings are:

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_low_supply | ff | 1.08 V | 85 C | bcs |
| ss_high_supply | ss | 1.32 V | -40 C | wcs |
| tt_passives_wcs | tt | 1.2 V | 27 C | wcs |
| tt_passives_bcs | tt | 1.2 V | 27 C | bcs |
| ss_passives_bcs | ss | 1.08 V | -40 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 85 C | wcs |
| ss_low_supply_hot | ss | 1.08 V | 85 C | wcs |
| ff_high_supply_cold | ff | 1.32 V | -40 C | bcs |

| Crossing | Leg gates cross (V), overlap (ns) | Ladder: largest switch drop, worst leg error | Sub-ladder error at words 0 and 1023 (steps) | OTA trim range (mV), step (uV) | OTA step to 0.5 LSB, stand-in load | Comparator without mismatch: offset after storage, glitch shift, input time constant |
|---|---|---|---|---|---|---|
| ff_low_supply | 0.89, 4.0 | 23.8 uV, 0.0065 LSB | 0.003, -0.008 | -4.22 to +4.20, 16.5 | 0.73 us | 1.3 uV, 6.8 uV, 7.3 ns |
| ss_high_supply | 1.09, 3.7 | 13.5 uV, 0.0029 LSB | 0.000, -0.004 | -3.05 to +3.04, 12.1 | 0.46 us | 1.9 uV, 0.6 uV, 9.4 ns |
| tt_passives_wcs | 0.99, 3.9 | 16.3 uV, 0.0037 LSB | 0.000, -0.005 | -3.67 to +3.66, 14.4 | 0.50 us | 1.4 uV, 1.6 uV, 9.2 ns |
| tt_passives_bcs | 0.99, 3.9 | 19.9 uV, 0.0040 LSB | 0.000, -0.006 | -3.67 to +3.66, 14.4 | 0.62 us | 1.4 uV, 2.0 uV, 7.4 ns |
| ss_passives_bcs | 0.94, 5.6 | 50.4 uV, 0.0035 LSB | 0.000, -0.018 | -2.79 to +2.78, 10.5 | 0.62 us | 3.5 uV, 0.6 uV, 14.2 ns |
| ff_passives_wcs | 1.05, 3.1 | 11.1 uV, 0.0007 LSB | 0.004, +0.014 | -4.46 to +4.44, 17.9 | 0.55 us | 1.3 uV, 5.8 uV, 8.4 ns |
| ss_low_supply_hot | 0.91, 5.5 | 34.3 uV, 0.0007 LSB | 0.001, -0.013 | -4.02 to +4.01, 15.4 | 0.54 us | 2.0 uV, 0.6 uV, 12.2 ns |
| ff_high_supply_cold | 1.07, 2.9 | 12.1 uV, 0.0010 LSB | 0.001, +0.002 | -3.24 to +3.23, 12.9 | 0.58 us | 1.2 uV, 3.9 uV, 6.8 ns |

The decks are `drive_edges` (the make-before-break driver of bits 6 to 11), `ladder_dc`,
`subladder_dc`, `ota_trim`, `ota_step`, `comp_offset` and `comp_input`. The last two crossings,
slow devices hot at the low supply and fast devices cold at the high supply, were added
later, and their rows come from one run on the blocks as they are now. `ota_loop` and
`ota_offset` were added to the decks at the same time (`cmfb-integrator-range.md`). The comparator column
was run again after its input gates were changed (wells on the signal, 16u PMOS), with the
14-clock comparison, and its time constant is that of the output path from `comp_input`.
Every trim range holds the own rows' +-2.4 mV, every glitch shift the own row's 12 uV, and the
drops of the uncalibrated legs are equal to within 0.1 uV at every crossing.

Three failures were met on the way and mended in the block:

- `comp_offset` stopped with 'timestep too small' at the strobe at ss_passives_bcs, on the
  comparator's bias line, which the latch tail kicks at every strobe. The bias line now has
  0.45 pF to vdd, and the deck runs at every crossing.
- `subladder_dc` read a gain error of the sub-ladder of 5.5 steps at word 0 at
  ss_high_supply and 1.7 steps at ss_passives_bcs (2.1 steps at the locked slow corner) with
  the make-before-break drivers that the sub-ladder then used; the cause inside those drivers
  was not isolated. With the word bit driving one switch and an inverter the other, the error
  is under 0.02 steps at every crossing.
- The comparator's input path from the outputs had a time constant of 180 ns at
  ss_passives_bcs and 240 ns at the locked slow corner, because both devices of its gates saw
  only about 0.52 V of gate drive at 0.557 V (`doc/notes/comp-input-switches.md`). With the
  PMOS wells on the signal it is at most 14.2 ns at the crossings.

No corner was added to CI for them, because a corner reruns every row there.
