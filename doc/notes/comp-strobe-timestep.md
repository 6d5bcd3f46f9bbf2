# Comparator offset search stopped at the strobe edge

In the first 10-seed run of comp_offset at tt, seed 4 stopped with 'timestep too small' at 1.751 us, right after the strobe edge, during the last bisection steps at vb = -0.25 V. The input step there is within a few uV of the offset, so the latch sits near its metastable point while the strobe edge arrives, and the default charge tolerance let the step collapse. The bench now sets chgtol=1e-16 and gmin=1e-13, which passes the same seed and step, at about 1.5 times the CPU time. A 2 ns maximum step also passed but cost 2.4 times.

comp_offset with the two-stage latch runs without these options again, because they would cost 1.7 times the CPU time. All 10 seeds at tt, slow and fast finished, with the last bisection steps and the confirming decisions 1 to 3 uV from the threshold. If the stop comes back, restore the options first.

The stop came back with the new input switches and the 1.5 us phases. Seed 6 at slow stopped at 3.268 us, 18 ns after the strobe, in the decision 3 uV below the predicted threshold for the negative glitch. The options are restored, and all 30 runs of comp_offset at tt, slow and fast finish with them. On a draft of the switches with a wider equalizing switch, the 30 runs took 6.0 minutes of wall time with the options against 4.3 minutes without them (`-j 2`).
