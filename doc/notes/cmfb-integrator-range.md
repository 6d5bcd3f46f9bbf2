# Output CMFB out of range with slow devices, hot, at the low supply

With slow devices at 1.08 V and 85 C the transfer curve bowed by 2.5 LSB (end-point INL
+2.49 LSB at code 3072, whole circuit without mismatch, extracted ladder, `transfer` bench).
The output common mode sat 22 mV above vcm and moved 1.5 mV with the code. The CI corners pair
slow devices with -40 C, so no row saw it.

## Cause

The integrating path of the output CMFB adds its current to the proportional path's at the
cmz diode through Xpci. Over the operating range Xpci must add 9 to 18 uA (operating points of
the stand-in deck at the crossings of tt, ss and ff with 1.08, 1.2 and 1.32 V and -40, 27 and
85 C). Xpci was 4/2 um, so with slow devices at 1.08 V it needed more gate drive than ci could
give. ci fell to 0.27 V, only 0.17 V above the path's tail node, Xnia left saturation, and the
path had no gain left. Only the proportional path's finite gain held the common mode.

## Fix

Xpci is five fingers of Xpib (25/4 um), so it carries 12.5 uA with ci at cib, the middle of
what it must add. ci now lies between 0.45 V (ss, 1.08 V) and 0.84 V (ff, 1.32 V, 85 C) at the
25 crossings whose operating point converged on the stand-in deck without nodesets (tt and ss
at 1.2 V and 27 C did not). Xnia, Xpia and Xpci are in saturation at slow and at ss, 1.08 V,
85 C (operating points read on the stand-in deck). The path takes over from the proportional
one below about 400 kHz, against about 280 kHz before.

Three fingers of 4/2 um gave nearly the same figures on the stand-in deck. Four fingers of
Xpib left the common mode 3.1 mV above vcm at ss, 1.08 V, 85 C, against 2.1 mV with five.

## Runs after the fix

`transfer` (extracted ladder, other blocks schematic, no mismatch), worst end-point INL of its
seven codes:

| Corner | -40 C before | 85 C before | -40 C after | 85 C after |
|---|---|---|---|---|
| tt, 1.2 V | 0.04 LSB | 0.07 LSB | 0.03 LSB | 0.05 LSB |
| slow, 1.08 V | 0.13 LSB | 2.49 LSB | 0.05 LSB | 0.11 LSB |
| fast, 1.32 V | 0.08 LSB | 0.13 LSB | 0.06 LSB | 0.09 LSB |

In these runs the output common mode now lies within 2.1 mV of vcm and moves by at most
0.06 mV with the code, where it sat up to 22 mV above vcm and moved 1.5 mV.

The whole-circuit benches at the three CI corners, before and after (extracted ladder):
common-mode phase margin 73.9, 79.1 and 68.4 deg before, 71.5, 76.4 and 66.1 deg after;
differential phase margin, settling and power unchanged within 0.05 us and 0.1 deg;
start-up 2.5 to 2.8 us against 3.4 to 3.6 us. The same benches ran once at ss_low_supply_hot,
ff_low_supply, ff_high_supply_cold and ss_high_supply (`benches/blocks/crossed.toml` corners
in a scratch copy of `signoff/flecal.toml`): common-mode phase margin 66.8 deg or more,
differential 63.4 deg or more, settling 1.45 us or less, start-up 3.3 us or less, and
`transfer_inl` 0.13 LSB or less. On the stand-in deck `ota_loop` the common-mode margin fell by
2 to 4 deg at every crossing, to 64.2 deg at the least (fast). Its differential margin is not
read, because its stand-in has no lead capacitors across Rf.

The `.ci/run` of commit 5f00cac met every row that was met before. In the model rows the
sensed common mode now spreads about vcm (-3.8 to +3.6 mV over the 120 instances, against
+0.1 to +8.6 mV), and with it a few decisions and words moved. At fast, instance 8's offset
word came out at -4.0 steps (-1.5 before), its word 11 saturated at 63, and its DNL rose from
0.39 to 0.77 LSB, within the row's 0.8 LSB. One `cal` run at tt took 1142 to 1163 s against
1105 s for the circuit before the change, four runs side by side on the same machine.

## Found on the way

- The tail sinks of both CMFB pairs, Xncmt and Xnit, run in triode with slow devices (drain at
  0.07 to 0.10 V against a saturation voltage of 0.14 to 0.21 V), so they carry 6.8 and
  3.6 uA in place of 10 and 5 uA at ss, 1.08 V, 85 C. The loop holds the common mode with
  them, and the rows above are met. This was so before the change and is not changed here.
- The loop bench's operating point needed gmin stepping at every corner after the change,
  which took its tt run to 7 minutes. The comparator's preamplifier levels and control
  buffers now have nodesets, Newton's method converges at once, and the run takes under a
  minute.
- `ota_loop` printed a node that the OTA no longer has and stopped. It prints ci instead.
- An operating-point sweep of the whole circuit for the `transfer` bench did not converge at
  slow at -40 C (source stepping and the transient fallback failed at code 0), and the
  fallback took 40 to 75 s a code elsewhere. The bench settles each code for 4 us in one
  transient from a supply ramp instead, and reads the mean of the last 0.5 us.
