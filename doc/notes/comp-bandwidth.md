# Comparator preamplifier bandwidth

With 0.6 pF load capacitors on each stage output, comp_noise at tt measured a preamplifier bandwidth of 1.26 MHz, above the 1 MHz limit. The loads were raised to about 1 pF (26 um square cap_cmim), which gives 0.78 MHz and lowers the preamplifier noise from 38 to 30 uV rms. The gain at the strobe is unchanged, because both stages still settle within the 0.75 us compare phase.

This band limit was later taken out of the second stage and lowered on the first, because the slow poles kept the glitch of a code move until the strobe (Comparator recovery from the glitch of a code move).
