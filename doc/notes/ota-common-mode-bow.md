# Output common mode that moved with the code

An operating-point sweep of the whole circuit over codes 0, 866, 2048, 3230 and 4095, without
mismatch, showed an INL of +2.25 and -2.20 LSB at codes 866 and 3230 on the landed circuit at
tt, +1.30 and -1.26 LSB at slow and +2.74 and -2.62 LSB at fast. The output common mode was 1.5 mV higher at codes 0 and 4095 than at code 2048, and
the summing nodes, which follow it through Rf and the ladder, moved by 0.8 mV. Every ladder
current scales with the summing-node voltage, so a common mode that depends on the code bows
the transfer curve, and calibration cannot see a bow.

Two causes were found. The first-stage cmfb held the mean of o1a and o1b at a replica voltage,
but the output pmos current grows with the difference between them, so the output stage drew
more current at the ends of the scale. The output cmfb then needed a larger error to match it,
because its loop gain at DC is only about 20 dB, the output node being loaded by Rf and the sense
resistors.

The first-stage cmfb now sums the currents of two replicas of the output pmos, one on o1a and
one on o1b, and holds the sum against a fixed reference. That alone left 0.47 LSB. The output
nmos was made 2 um long, which left 0.29 LSB. An integrating path was then added to the output
cmfb, a small pair with a mirror load into 5 pF, which adds its current to the proportional path
at the cmz diode. It takes over below about 300 kHz and raises the common-mode loop gain at DC
to about 37 dB, without moving the common-mode unity-gain frequency. The sweep now shows +0.06
and -0.07 LSB at tt, -0.10 and +0.11 LSB at slow and +0.15 and -0.15 LSB at fast, and the common
mode moves by 0.03 mV over the codes at tt. No row holds this sweep yet. The model's INL row
must carry the residue.

A split output nmos, most of it on a fixed bias and a small part on cmz, was tried first. The
common-mode loop gain fell with the controlled part, the output common mode settled 95 mV low,
and the bow grew to 5 LSB. It was not kept.
