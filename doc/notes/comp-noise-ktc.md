# Comparator noise against the budget

comp_noise at tt estimates 72 uV rms at the decision, against a 40 uV budget. The kT/C noise sampled on the two 2 pF input capacitors is 65 uV on its own, so the budget cannot be met at this capacitor size whatever the preamplifier does. The preamplifier adds 30 uV rms between 100 kHz and 100 MHz, mostly flicker and channel noise of the first pair and its current sinks. The first cut of the bench integrated the input-referred density, which grows where the gain falls off and read 30 mV; the output noise is now divided by the passband gain instead. Meeting 40 uV needs about 6 pF a side, which the OTA load budget must allow, or averaging of several decisions in the sequencer.
