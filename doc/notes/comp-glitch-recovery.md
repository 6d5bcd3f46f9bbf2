# Comparator recovery from the glitch of a code move

The comparator's reset is open when the code moves from state B to state A, so the DAC's glitch reaches the preamplifier. With the first cut's two poles near 0.78 MHz, a differential glitch of 24 mV for 0.3 us at the code move still left 54 mV between lat_p and lat_n at the strobe 1 us later. In the sequencer's timing at tt with nominal models, the threshold moved to -598 and +577 uV for the two polarities, against -10.5 uV without the glitch. The residue has the sign of the glitch, which is why the carry errors grew with the bit.

The second stage lost its band-limit capacitors, and the first stage runs at 20 uA into 78 kOhm loads with 0.7 pF each. The preamplifier's bandwidth is now 2.65 MHz at tt, 2.24 MHz at slow and 3.06 MHz at fast (comp_noise). The margin is small at slow: with 1.3 pF on the first stage the shift there was still 25 uV, and with 1.9 pF it was 157 uV. The second stage saturates on the glitch, but its outputs stay between 0.02 and 0.87 V at slow, so lat_p and lat_n stay between 0.07 and 0.80 V and the reset switches stay off. The first stage stays linear (0.21 V at its outputs for 21.5 mV at its gates).

comp_offset applies the glitch in both polarities and prints the worse shift as glitch_shift_uv. Over 10 seeds the worst is 2.1 uV at tt, 0.24 uV at slow and 7.7 uV at fast. The shift at fast grows with the glitch's amplitude and duration. It comes from gate leakage at the storage nodes while they are displaced (g1p and g1n keep 2.5 uV), because neither the width nor the length of the reset switches changed it.

The cost is noise. comp_noise at tt reads 82.2 uV rms, of which 48.5 uV comes from the preamplifier, 65.0 uV from kT/C of the input capacitors and 13.2 uV from kT/C of the first storage capacitors. The first cut read 71.6 uV with 29.9 uV from the preamplifier and did not count the storage capacitors.
