# Open-loop gain under 90 dB at the fast corner

The loop bench read 88.1 dB at fast against the 90 dB of the INL budget. At fast the first
stage's output resistance was set by the pmos side of the folded cascode (about 9 MOhm, with top
loads 2 um long), the nmos sinks sat in triode at 0.185 V with a saturation voltage of 0.2 V,
and the second stage gained only about 14, loaded by Rf and by the 1 um output nmos.

The top loads are now 4 um long, which doubles their output resistance, the nmos cascode has six
5 um fingers for headroom at slow, the sinks' cmfb part has twelve fingers 2 um long for a lower
saturation voltage at fast, and the output nmos is 2 um long. The loop bench now reads 94.7 dB at
fast, 100.4 dB at tt and 100.8 dB at slow, the worst of codes 0, 2048 and 4095 in each case.
