# Flecal datasheet

Flecal is a self-calibrating 12-bit differential R-2R voltage DAC in IHP SG13G2. It sets the
offset cancellation and excitation level of a bridge-sensor front end. You load a code on
`data` with `load`, and the differential output settles around a 0.55 V common mode. At
power-up the DAC trims its output amplifier and corrects its five most significant carries,
then raises `ready`.

Every figure in this datasheet comes from the `.ci/run` of commit 5f00cac on a clean clone
unless it names another run. Each figure is marked by the netlist that made it: extracted (the
drawn ladder extracted, the other blocks schematic), schematic (block decks), or model (the
real-number model fed by block simulations of the same instance, with the extracted ladder).
Each figure names its bench, the corner and the mismatch seeds where they were drawn.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (sg13_lv devices only) | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 85 C |
| Clock | 4 MHz |
| Update rate | 250 kS/s, one load every 16 clocks |
| Calibration, rst_n to ready | 7.41 ms with the default M = 256 |
| Common-mode reference vcm | 0.55 V |
| Bias current into ibias | 10 uA |
| Load | 5 pF per output |

## Transfer function

A code bit set to 1 steers its leg to sum_p, so out_p rises with the code. The differential
full scale is about +-0.48 V, and the LSB is the end-point LSB of the run, (V(4095) - V(0)) /
4095. The virtual grounds sit near 0.30 V.

## Results

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C).
Rows over 40 instances give the worst instance, the seeds being 1 to 40 at each corner.

### Linearity (model)

| Parameter | Limit | tt | slow | fast |
|---|---|---|---|---|
| INL after calibration, worst of 40 | 1.0 LSB | 1.35 LSB (2 over) | 1.36 LSB (2 over) | 1.35 LSB (3 over) |
| INL after calibration, median of 40 | | 0.44 LSB | 0.44 LSB | 0.54 LSB |
| DNL after calibration, worst of 40 | 0.8 LSB | 0.43 LSB | 0.39 LSB | 0.77 LSB |
| INL before calibration, worst of 40 | printed | 1.78 LSB | 1.85 LSB | 2.15 LSB |
| SNDR after calibration, worst of 40 | 70 dB (stretch) | 68.8 dB | 68.7 dB | 68.8 dB |
| Model against transistors at 16 codes, seeds 1 and 2 | 0.5 LSB | 0.10, 0.04 LSB | 0.04, 0.08 LSB | 0.05, 0.19 LSB |

The INL row is not met. Two or three instances at each corner bow by up to 1.36 LSB, because
the two feedback resistors differ (sigma of their difference 0.088%) and the CMFB, which holds
the output common mode, moves the summing-node voltage, and with it every leg current, with the
code. Each Rf built from 60 units instead of 15 brings the worst instance at tt to 0.72 LSB
with the schematic ladder, and waits for the ladder to be drawn again (Calibrated INL of the
model: three attempts). The SNDR of the tone is static (no noise), and is lowest in the same
instances. The worst DNL, 0.77 LSB at fast, is that of instance 8, whose offset word came out
at -4.0 steps. Word 11 takes 16 times the offset word's error, so it saturates at 63 there.

Two terms of the INL budget follow from the model's parameters. A difference d between the two
Rf bows the output by 0.114 d V at mid-scale, 0.41 LSB at one sigma of d (0.088%) and about 1.1
LSB in the instances that miss. The sense resistors' ratio lies within 1.2e-4 of one half,
which bows the output by up to about 0.1 LSB. The carries, the OTA's gain and trim residue and
the uncalibrated bits add the rest. The median instance at tt has 0.44 LSB of INL in all.

### Calibration words (model, 40 instances)

| Word | Range | tt | slow | fast |
|---|---|---|---|---|
| Trim word | 0 to 511 | 155 to 371 | 126 to 418 | 166 to 338 |
| Offset word, steps | -64 to 63 | -2.0 to 2.0 | -1.5 to 1.5 | -4.0 to 2.5 |
| word_7 | -64 to 63 | -2 to 3 | -2 to 3 | -2 to 4 |
| word_8 | | -5 to 5 | -5 to 4 | -5 to 7 |
| word_9 | | -13 to 8 | -13 to 8 | -14 to 15 |
| word_10 | | -15 to 21 | -15 to 25 | -14 to 37 |
| word_11 | | -35 to 45 (sigma 19.3) | -31 to 46 (sigma 17.3) | -37 to 63 (sigma 21.7) |

The largest word is word 11 at fast, saturated at 63 in instance 8. Word 11 carries its own
error, the errors of the words below it (its sum of words is e11 + e10 + 2 e9 + 4 e8 + 8 e7 in
carry errors) and 16 times the error of the offset word, so it spreads most.

### Transistors

| Parameter | Limit | tt | slow | fast | Bench, netlist |
|---|---|---|---|---|---|
| Calibrated carry step error, worst of bits 7 to 11, seeds 1 and 2 | 0.5 LSB | 0.083, 0.128 LSB | 0.107, 0.108 LSB | 0.160, 0.135 LSB | cal, extracted |
| Voltage between the summing nodes after the trim, seeds 1 and 2 | +-15 uV | -6.43, -7.71 uV | -8.36, +0.05 uV | -4.62, +1.10 uV | cal, extracted |
| Full-scale settling to 0.5 LSB, 5 pF per side | 2 us | 1.33 us | 1.39 us | 1.24 us | settle, extracted |
| Differential phase margin, worst of codes 0, 2048, 4095 | 60 deg | 74.0 deg | 82.7 deg | 65.2 deg | loop, extracted |
| Common-mode phase margin | 60 deg | 71.5 deg | 76.4 deg | 66.1 deg | loop, extracted |
| OTA open-loop DC gain | | 100.4 dB | 100.8 dB | 94.6 dB | loop, extracted |
| Start-up, outputs within 5 mV, from either rail and after a 100 us ramp | 10 us | 2.74 us | 2.76 us | 2.53 us | startup, extracted |
| Supply power, comparator running | 1.2 mW | 0.820 mW | | | power, extracted |
| End-point INL at codes 0, 1024, 1365, 2048, 2730, 3072, 4095, no mismatch, -40 and 85 C | 1.0 LSB | 0.03, 0.05 LSB | 0.05, 0.11 LSB | 0.06, 0.09 LSB | transfer, extracted |
| Output common mode less vcm at the farthest of those codes, -40 and 85 C | | +0.24, +0.84 mV | +1.07, +2.09 mV | -0.14, +0.06 mV | transfer, extracted |
| Comparator offset after storage, worst of 10 seeds | 100 uV | 18.5 uV | 13.3 uV | 28.7 uV | comp_offset, schematic |
| Comparator offset before storage, worst of 10 seeds | printed | 4066 uV | 4242 uV | 3905 uV | comp_offset, schematic |
| Comparator threshold shift from a 24 mV, 0.3 us glitch, worst of 10 seeds | 12 uV | 1.93 uV | 0.54 uV | 7.27 uV | comp_offset, schematic |
| Comparator input noise, .noise estimate with kT/C | 40 uV (stretch) | 81.5 uV | | | comp_noise, schematic |
| OTA trim range, words 0 and 511 | +-2.4 mV | -3673, +3658 uV | -2793, +2782 uV | -4464, +4444 uV | ota_trim, schematic |

Every binding row that the transistors carry is met. The comparator noise, a stretch row, is
not, because the kT/C noise of the 2 pF input capacitors alone is 65 uV. The transfer rows run
each corner at both ends of the temperature range, so that slow devices also run hot at the low
supply, where the output CMFB needs the most current from its integrating path. There the
common mode lies 2.1 mV above vcm and moves by 0.06 mV over the seven codes. The trim step is
17.5 uV at fast (mean of 40 instances), so the trim search of `cal`, which does not dither,
can leave more than the 15 uV of its own row with another mismatch draw.

The block figures that the model takes, over the 40 instances of each corner:

| Block figure | tt | slow | fast |
|---|---|---|---|
| OTA gain at zero output | 100.8 to 101.4 dB | 102.2 to 103.5 dB | 94.4 to 95.4 dB |
| OTA offset at trim word 256, sigma | 827 uV | 833 uV | 838 uV |
| OTA trim step | 13.5 to 15.1 uV | 10.1 to 11.6 uV | 16.6 to 18.1 uV |
| Comparator offset after storage | -5.5 to 4.5 uV | -4.3 to 4.2 uV | -6.4 to 5.4 uV |
| Comparator input noise, .noise with kT/C | 81.6 uV | 71.7 uV | 96.1 uV |
| DAC output noise that the comparator samples, each phase | 187 uV | 139 uV | 254 uV |
| Sensed common mode above vcm | -3.2 to 3.2 mV | -2.5 to 3.6 mV | -3.8 to 2.9 mV |

The comparator's offset here comes from two transients of its own deck, in which the
comparator is the first device and meets another mismatch draw than in `comp_offset`. The
sensed common mode spreads about vcm by the mismatch of the CMFB's input pairs.

### Sequencer

| Parameter | Limit | Value | Bench |
|---|---|---|---|
| Failed checks around the model, 69 checks in 7 cases | 0 | 0 | seq, Icarus |
| Output bits X or Z after reset, every input X | 0 | 0 | seq, Icarus |
| Routing violations | 0 | 0 | flow, OpenROAD |
| Setup slack at the slow Liberty corner, 5% derate | 0 ns | 7.554 ns | flow |
| Hold slack at the slow Liberty corner | 0 ns | 0.312 ns | flow |
| Setup slack at the fast Liberty corner | 0 ns | 9.020 ns | flow |
| Hold slack at the fast Liberty corner | 0 ns | 0.102 ns | flow |
| Logic power, the flow's default activity, larger of the two corners | | 74.7 uW | flow |
| Die area of the sequencer | | 43,700 um2 | flow |

The logic's power is stated apart from the analog supply power. The Liberty corners are the
kit's slow and fast standard-cell corners, not the analog ones.

## Calibration sequence

After rst_n rises the sequencer waits 12 us, then trims the OTA offset in two swap orders,
finds the comparator's residual offset in sub-ladder steps, and measures the carries of bits
7 to 11 from the lowest up. One comparison takes 14 clocks (3.5 us): 6 clocks of store phase
in state B, one guard clock in which the comparator has stopped sampling and the code has
not moved yet, 6 clocks of compare phase in state A, and one clock of strobe. The first
comparison of each search gets 8 more clocks of store phase. With M tracking comparisons per
search, ready rises 7.41 ms after rst_n for the default M = 256, and 0.24 ms for M = 0.

The whole-circuit bench `cal` runs M = 0, because its devices make no noise. The figure below
shows its transient at the typical corner with mismatch seed 1 (extracted): power-up, the eight
searches and the 16 codes measured afterwards.

![Calibration transient](plots/calibration.png)

The trim searches read the voltage between the summing nodes directly.

![Summing-node voltage](plots/summing_nodes.png)

Each code move disturbs the output and the summing nodes. The figure shows the second
comparison of a bit-11 search at slow in the block deck `carry_glitch` (schematic),
with the comparator's input and its preamplifier stages, up to the strobe 1.5 us after the
move.

![Bit-11 carry glitch at slow](plots/carry_glitch_slow.png)

## Linearity

The figures show the instance with the largest calibrated INL of the 120 (model, extracted
ladder, M = 256). Its bow comes from the difference between its two feedback resistors. The
steps before calibration sit at the major carries, and calibration removes most of them.

![INL before and after calibration](plots/inl.png)

![DNL before and after calibration](plots/dnl.png)

The tone is played through the same instance's calibrated transfer, with no noise, so the
floor is that of its quantization and INL.

![Calibrated spectrum](plots/spectrum.png)

## Settling

![Full-scale step](plots/settling.png)

## Loop

The worst differential phase margin of the three codes and corners is at code 0 at fast. The
dashed curves give the phase margin that each loop would have if it crossed unity at that
frequency (extracted).

![Loop gain at code 0, fast](plots/loop_gain.png)

## Layout

The ladder is drawn by `layout/flecal_ladder.tcl` in Magic: 605 x 265 um, its units in one
common-centroid row of strips with two vss dummies at each end, the switch fingers in columns
along the summing-node buses. The worst bus resistance from a leg to the OTA's sense point is
0.182 Ohm, as the script computes it from the drawn geometry. DRC and LVS are clean in
`signoff/flecal_ladder.toml`.

![Ladder layout](plots/ladder_layout.png)

The sequencer goes through the kit's OpenROAD flow for sg13g2_stdcell (`make flow`) on a die of
43,700 um2 with no routing violation. The picture shows the routed block of the same CI run.

![Sequencer layout](plots/seq_layout.png)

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
