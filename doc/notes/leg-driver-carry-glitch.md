# Leg drivers and the major-carry glitch

At a major carry every leg changes side, and each summing node takes the turn-on charge of
one leg's switch and the turn-off charge of the others. The switch fingers of bit 11 and of
bits 0 to 10 with the termination are equal in number, so the charges were expected to cancel
once every gate moved with the same edge.

Drivers sized with their switch fingers (size = fingers / 64) made the glitch worse. In
`benches/blocks/carry_glitch.sp` at tt the output glitch grew from 23.6 mV (the first driver,
the same for every leg) to 37 mV, with 50 mV between the summing nodes right after the edges.
Slowing all edges alike (pull-downs of 0.6 to 3 um length) left it between 26 and 37 mV, and a
driver without make-before-break gave 28 mV. With the summing nodes held by ideal sources, one
bit-11 move delivers 248 fC to each node and the move of bits 0 to 10 only 173 fC, so the
charge is not shared between source and drain in the same way by one large switch and by twelve
small ones, whatever the edges.

Fix: the same small driver on every leg (two NANDs and an inverter, 1 um devices). The large
switches' gates then move slowly (about 5 ns on bit 11) and the small ones fast, and the glitch
falls to 8.5 mV at tt and 2.4 mV at slow, with 1.1 uV left 0.9 us after the move against
17 uV with sized drivers. The gates of a leg cross between 0.94 and 1.05 V with 3 to 6 ns of
overlap at tt, slow and fast (`drive_edges`), so the leg stays connected.
