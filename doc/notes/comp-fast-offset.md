# Comparator offset after storage at the fast corner

comp_offset at fast left 270.5 uV after storage at seed 5, and 8 of 10 seeds were above the 100 uV limit. The offset did not grow with the compare time. With the sequencer's timing at vb 0, the latch input at the threshold sat 9.6, 7.6, 8.2 and -16.3 mV from zero at seeds 1, 2, 3 and 5, while the gain from the comparator input to the latch was about 60 at fast. The latch offset was therefore the cause, and it was divided by a gain that falls with temperature. Shifting the threshold of one reset switch on lat_p by 20 mV moved the input threshold by 2 uV, so their injection was not.

Three faults made the latch offset large. The input pair had reached triode when the cross pairs decided, so a 2 nm length error of a 0.5 um device counted fully (a 1% wider input device moved the latch threshold by 2.5 mV). The output latch loaded lq_p and lq_n with a capacitance that depended on the held dout, which gave up to 3 mV that changed sign with the state. In a first two-stage latch the tail was switched by the strobe, and the step of its source kicked lat_p and lat_n through the pair's gates, which added about 1 mV.

The latch is now two stages. A 48u/1u PMOS pair on a tail that is never switched charges di_p and di_n from ground, and an NMOS stage with 4u/4u inputs regenerates while those nodes are still near 0.3 V, with the pair in saturation. Inverters buffer both latch outputs before the output latch. At fast and vb 0 the latch input at the threshold is now 0.5 mV rms over seeds 1 to 10, and 1.24 mV at worst. comp_offset with 10 seeds now gives a worst offset after storage of 19.0 uV at tt (seed 4), 12.0 uV at slow (seed 1) and 31.0 uV at fast (seed 1).
