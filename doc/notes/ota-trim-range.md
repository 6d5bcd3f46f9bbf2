# Trim range over temperature and process

The offset trim steers binary pmos units (bits 0 to 8, and a half-step unit that is always on
side b) into the folded nodes fa and fb. Every unit mirrors the diode Xptref, which has 60
fingers of 1 x 10 um, and one finger is one bit-4 unit. The diode current is the gate-source
voltage of Xntrg across the rppd resistor Xrtr (1 x 473 um, about 123 kOhm at typical sheet
resistance). Xntrg (5 x 6 um) takes 2.5 uA from one finger of the tail's pmos bias (Xptrm), and
the follower Xntrf holds its gate-source voltage across Xrtr and passes the resistor current into
the diode. At tt that is 0.317 V and 2.6 uA, so a bit-4 unit carries about 43 nA.

The input pair (160 um2 a side) runs near weak inversion, where its transconductance is close to
I/(n kT/q). At a fixed tail current it falls with absolute temperature, and a trim current that
keeps a fixed ratio to the tail current gives a range that grows with temperature. The
gate-source voltage of Xntrg at a fixed current falls with temperature and is higher at ss than
at ff, which cancels most of that. The length of Xntrg sets how much. In ota_trim on the
schematic, a 2 um Xntrg gave a step at tt 8% above the one at fast, and an 8 um one a step at
slow of 78% of the one at fast. At
6 um the step at tt is 5% below the one at fast, and the step at slow is 17% below, which still
leaves the ranges at slow and ss_high_supply beyond 2.5 mV.

## Range and step

All figures are from ota_trim on the schematic without mismatch. The step is half the
difference between words 257 and 255.

| Corner | Before, low to high (uV) | Before, step (uV) | Now, low to high (uV) | Now, step (uV) |
|---|---|---|---|---|
| tt | -3673 to +3658 | 14.44 | -2915 to +2903 | 11.45 |
| slow | -2793 to +2783 | 10.47 | -2669 to +2658 | 10.01 |
| fast | -4464 to +4444 | 17.90 | -3030 to +3017 | 12.06 |
| ff_low_supply | -4219 to +4201 | 16.50 | -3088 to +3075 | 12.03 |
| ss_high_supply | -3049 to +3036 | 12.05 | -2569 to +2558 | 10.14 |
| tt_passives_wcs | -3673 to +3658 | 14.44 | -2652 to +2640 | 10.40 |
| tt_passives_bcs | -3673 to +3658 | 14.44 | -3237 to +3224 | 12.72 |
| ss_passives_bcs | -2793 to +2783 | 10.47 | -3259 to +3246 | 12.22 |
| ff_passives_wcs | -4464 to +4444 | 17.90 | -2483 to +2472 | 9.82 |

Every end lies beyond the 2.4 mV of the own rows trim_range_low and trim_range_high, and the
step is at most 12.5 uV at tt, slow and fast. Words 255, 256 and 257 give -11.45, +0.91 and
+11.45 uV at tt, the same even steps as before. The 0.9 uV at word 256 is the OTA's own offset
without mismatch.

## Residue after calibration

The whole-circuit bench cal searches the trim without dithering, so up to one step can remain
between the summing nodes. The figures are from cal with mismatch seeds 1 and 2, on the
schematic with the extracted ladder.

| Corner | Before, trim_residue_uv | Now, trim_residue_uv | Now, trim_word |
|---|---|---|---|
| tt | -6.40, -7.76 | +0.53, -0.40 | 316, 316 |
| slow | +1.75, -10.36 | +2.75, -5.50 | 324, 332 |
| fast | -4.58, -20.59 | +0.84, -3.26 | 307, 304 |

## Resistor spread

The kit's rppd has a sheet resistance of 234, 260 and 286 Ohm/sq at bcs, typical and wcs, and a
first-order temperature coefficient of +170 ppm/K. The spread of +-10% goes straight into the
trim current, and no part of the OTA follows it. Two cases bound the length of Xrtr. The step
at fast must stay under 12.5 uV, and the range at ff_passives_wcs, which has the same devices
with the resistor 22% higher, must stay beyond 2.4 mV. At 473 um both keep about 3%. If you
change Xrtr or Xntrg, rerun ota_trim at fast and at ff_passives_wcs first.

The steps at tt_passives_bcs and ss_passives_bcs (12.72 and 12.22 uV) follow from the same
spread. The step at tt_passives_bcs can only go below 12.5 uV with a lower step at fast, which
would take ff_passives_wcs under 2.4 mV.

## Reference loop

Xntrg and Xntrf form a loop with about 20 dB of gain and a second pole at trs. The deck
ota_trim_loop opens it at the gate of Xntrg, on copies of the bias and reference devices
(schematic). Without a capacitor on trm it gave a phase margin of -29 deg at tt, and with Xctr
(0.26 pF of cap_cmim) it gives the figures below.

| Corner | Gate-source voltage (mV) | Reference current (uA) | Loop gain (dB) | Unity gain (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|
| tt | 317 | 2.61 | 23.2 | 15.5 | 77.7 |
| slow | 366 | 2.76 | 24.7 | 17.1 | 78.8 |
| fast | 271 | 2.45 | 20.6 | 14.4 | 76.5 |
| ff_low_supply | 266 | 2.40 | 20.0 | 13.8 | 77.1 |
| ss_high_supply | 371 | 2.80 | 26.5 | 18.2 | 78.1 |
| tt_passives_wcs | 317 | 2.37 | 22.7 | 14.2 | 78.6 |
| tt_passives_bcs | 317 | 2.90 | 23.7 | 17.0 | 76.5 |
| ss_passives_bcs | 366 | 3.37 | 25.5 | 20.6 | 76.7 |
| ff_passives_wcs | 271 | 2.00 | 19.4 | 12.0 | 78.6 |

Because Xntrg takes its current from the pmos bias, the reference has no zero-current state
and needs no start-up path. When the bias is missing the reference is off, and the trim range
collapses to under 0.1 mV in ota_trim (a copy of the OTA with the gate of Xptrm tied to vdd,
schematic), so the own rows fail. In a copy of the startup deck that also saves vtr, the
reference is within 1 mV of its final value 1.9 us after the supply ramp starts at tt, slow and
fast, and the release of the held outputs moves it for at most 0.1 us (schematic).

## Earlier references

The first reference came from the 10 uA input through one 0.5 um nmos finger into a diode of
3.5 um fingers. Its ratios were off by up to 30%, it gave only +-1.80 mV at slow, and words
256 and 257 corrected the same offset there. The next one was one finger of the tail's bias,
divided by 4 into a diode of 15 unit fingers, which kept a fixed ratio to the tail current. It
gave the figures under Before in the tables above. The 160 um2 input pair has an offset sigma
of 0.78 mV over mismatch seeds 1 to 20 at tt (ota_offset, schematic), which sets the 2.4 mV of
the own rows.
