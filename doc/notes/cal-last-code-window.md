# Last settled code of cal

To save CPU time, the transient of `cal` was cut from 295 us to 290 us on the reckoning that
the sixteenth code is loaded at 285.9 us. Every run of the next CI failed with "code 4095:
only 1 samples in its settled window". Ready rises at 241.9 us in the transient, because the
supply ramp comes before the sequencer's 237.9 us from rst_n, so the last code is loaded at
289.9 us (tt, seed 1) and its window had one sample of the 100 ns table. The transient runs
to 295 us again, and the deck says why.
