# Differential loop probe injected common mode

The first loop deck set the n-side probe with `alter ... acmag=1 acphase=180`. ngspice ignored the phase, so both probes injected in phase and the measured loop gain was the common-mode one (0 dB at low frequency). The n-side voltage probe and current source are now placed with reversed polarity, so equal ac magnitudes give a differential injection, and the n-side probe current enters the average with its sign flipped.
