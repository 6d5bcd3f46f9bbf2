# Flecal datasheet

Flecal is a self-calibrating 12-bit differential R-2R voltage DAC in IHP SG13G2. It sets the
offset cancellation and excitation level of a bridge-sensor front end. You load a code on
`data` with `load`, and the differential output settles around a 0.55 V common mode. At
power-up the DAC trims its output amplifier and corrects its five most significant carries,
then raises `ready`.

Every figure in this datasheet comes from a simulation of the schematic. No block is drawn
yet, so no figure comes from an extracted layout, and the real-number model is not built
yet. Each figure names its bench, the corner and the mismatch seed where one was drawn.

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
4095. The virtual grounds sit near 0.29 V, a little below 0.3 V, because the sub-ladder draws
1/32 of the ladder current from the same nodes.

## Results

The figures come from one `signoff run signoff/flecal.toml` on a clean clone, at tt (1.2 V,
27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C).

| Parameter | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Calibrated carry step error, worst of bits 7 to 11, seeds 1 and 2 | 0.5 LSB | 0.88, 1.00 LSB | 1.31, 1.45 LSB | 0.13, 0.07 LSB | cal |
| Voltage between the summing nodes after the trim, seeds 1 and 2 | +-15 uV | -6.0, -3.1 uV | -5.5, -7.1 uV | +7.6, -8.1 uV | cal |
| Full-scale settling to 0.5 LSB, 5 pF per side | 2 us | 2.00 us | 2.20 us | 1.81 us | settle |
| Differential phase margin, worst of codes 0, 2048, 4095 | 60 deg | 68.1 deg | not converged | 63.9 deg | loop |
| Common-mode phase margin | 60 deg | 76.2 deg | not converged | 75.7 deg | loop |
| OTA open-loop DC gain | | 92.9 dB | not converged | 88.1 dB | loop |
| Start-up, outputs within 5 mV, from either rail | 10 us | 0.22 us | 0.68 us | 0.17 us | startup |
| Supply power, comparator running | 1.2 mW | 0.41 mW | | | power |
| Comparator offset after storage, worst of 10 seeds | 100 uV | 75.5 uV | 46.5 uV | 270.5 uV | comp_offset |
| Comparator input noise, .noise estimate with kT/C | 40 uV | 71.6 uV | | | comp_noise |

The calibrated carry steps, settling at slow, the comparator offset at fast and the
comparator noise do not meet their limits yet. The INL, DNL and SNDR rows need the
real-number model, which is not built yet.

## Calibration sequence

After rst_n rises the sequencer waits 12 us, then trims the OTA offset in two swap orders,
finds the comparator's residual offset in sub-ladder steps, and measures the carries of bits
7 to 11 from the lowest up. One comparison takes 10 clocks (2.5 us): 4 clocks of store phase
in state B, one guard clock in which the comparator has stopped sampling and the code has
not moved yet, 4 clocks of compare phase in state A, and one clock of strobe. With M
tracking comparisons per search, calibration takes about 0.5 ms for the default M = 16,
and 0.18 ms for M = 0.

The figure below shows the whole-circuit transient at the typical corner with mismatch seed
1: power-up, the seven searches and the 16 codes measured afterwards.

![Calibration transient](plots/calibration.png)

The trim searches read the voltage between the summing nodes directly.

![Summing-node voltage](plots/summing_nodes.png)

## Settling

![Full-scale step](plots/settling.png)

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
