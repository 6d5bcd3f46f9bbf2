# Flecal datasheet

Flecal is a self-calibrating 12-bit differential R-2R voltage DAC in IHP SG13G2. It sets the
offset cancellation and excitation level of a bridge-sensor front end. You load a code on
`data` with `load`, and the differential output settles around a 0.55 V common mode. At
power-up the DAC trims its output amplifier and corrects its five most significant carries,
then raises `ready`.

Every figure in this datasheet comes from the `.ci/run` of commit 0b0daeb on a clean clone
unless it names another run. The ladder is drawn and extracted, and the whole-circuit benches
simulate its extraction with the other blocks as schematics. The comparator and OTA block
benches are schematic. The real-number model is not built yet. Each figure names its bench,
the corner and the mismatch seed where one was drawn.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (sg13_lv devices only) | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 85 C |
| Clock | 4 MHz |
| Update rate | 250 kS/s, one load every 16 clocks |
| Common-mode reference vcm | 0.55 V |
| Bias current into ibias | 10 uA |
| Load | 5 pF per output |

## Transfer function

A code bit set to 1 steers its leg to sum_p, so out_p rises with the code. The differential
full scale is about +-0.48 V, and the LSB is the end-point LSB of the run, (V(4095) - V(0)) /
4095. The virtual grounds sit near 0.30 V.

## Results

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C).

| Parameter | Limit | tt | slow | fast | Bench, netlist |
|---|---|---|---|---|---|
| Calibrated carry step error, worst of bits 7 to 11, seeds 1 and 2 | 0.5 LSB | 0.084, 0.130 LSB | 0.102, 0.109 LSB | 0.146, 0.133 LSB | cal, extracted ladder |
| Voltage between the summing nodes after the trim, seeds 1 and 2 | +-15 uV | -6.39, -7.75 uV | -8.36, 0.00 uV | -4.58, +1.07 uV | cal, extracted ladder |
| Full-scale settling to 0.5 LSB, 5 pF per side | 2 us | 1.33 us | 1.35 us | 1.25 us | settle, extracted ladder |
| Differential phase margin, worst of codes 0, 2048, 4095 | 60 deg | 74.0 deg | 82.7 deg | 65.2 deg | loop, extracted ladder |
| Common-mode phase margin | 60 deg | 73.9 deg | 79.1 deg | 68.4 deg | loop, extracted ladder |
| OTA open-loop DC gain | | 100.4 dB | 100.8 dB | 94.6 dB | loop, extracted ladder |
| Start-up, outputs within 5 mV, from either rail and after a 100 us ramp | 10 us | 3.58 us | 3.52 us | 3.39 us | startup, extracted ladder |
| Supply power, comparator running | 1.2 mW | 0.820 mW | | | power, extracted ladder |
| Comparator offset after storage, worst of 10 seeds | 100 uV | 18.5 uV | 13.3 uV | 28.7 uV | comp_offset, schematic |
| Comparator input noise, .noise estimate with kT/C | 40 uV | 81.5 uV | | | comp_noise, schematic |
| OTA trim range, words 0 and 511 | | -3673, +3658 uV | -2793, +2782 uV | -4464, +4444 uV | ota_trim, schematic |

Every binding row that the transistors carry is met. The comparator noise, a stretch row, is
not, because the kT/C noise of the 2 pF input capacitors alone is 65 uV. The trim step is
17.9 uV at fast, so the trim search of `cal`, which does not dither, can leave more than the
15 uV of its own row with another mismatch draw. The INL, DNL and SNDR rows need the
real-number model, which is not built yet.

## Calibration sequence

After rst_n rises the sequencer waits 12 us, then trims the OTA offset in two swap orders,
finds the comparator's residual offset in sub-ladder steps, and measures the carries of bits
7 to 11 from the lowest up. One comparison takes 14 clocks (3.5 us): 6 clocks of store phase
in state B, one guard clock in which the comparator has stopped sampling and the code has
not moved yet, 6 clocks of compare phase in state A, and one clock of strobe. The first
comparison of each search gets 8 more clocks of store phase. With M tracking comparisons per
search, ready rises 0.69 ms after rst_n for the default M = 16, and 0.24 ms for M = 0.

The figure below shows the whole-circuit transient at the typical corner with mismatch seed
1: power-up, the eight searches and the 16 codes measured afterwards.

![Calibration transient](plots/calibration.png)

The trim searches read the voltage between the summing nodes directly.

![Summing-node voltage](plots/summing_nodes.png)

Each code move disturbs the output and the summing nodes. The figure shows the second
comparison of a bit-11 search at slow in the block deck `carry_glitch` (schematic),
with the comparator's input and its preamplifier stages, up to the strobe 1.5 us after the
move.

![Bit-11 carry glitch at slow](plots/carry_glitch_slow.png)

## Settling

![Full-scale step](plots/settling.png)

## Layout

The ladder is drawn by `layout/flecal_ladder.tcl` in Magic: 605 x 265 um, its units in one
common-centroid row of strips with two vss dummies at each end, the switch fingers in columns
along the summing-node buses. The worst bus resistance from a leg to the OTA's sense point is
0.182 Ohm, as the script computes it from the drawn geometry. DRC and LVS are clean in
`signoff/flecal_ladder.toml`.

![Ladder layout](plots/ladder_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | input | 4 MHz clock |
| rst_n | input | active-low reset; calibration starts 12 us after it rises |
| data[11:0] | input | code |
| load | input | captures data on the next clock edge, during calibration too |
| ready | output | high once calibration has finished |
| out_p, out_n | output | differential output |
| vcm | input | 0.55 V common-mode reference |
| ibias | input | 10 uA bias |
| vdd, vss | supply | 1.2 V and analog ground |

A code loaded before ready rises is kept and applied, with its correction, when ready rises.
With no load the DAC shows code 2048.
