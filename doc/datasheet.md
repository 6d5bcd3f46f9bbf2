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

TYPICAL_TABLE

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
