# Flecal

Flecal is a self-calibrating 12-bit differential R-2R voltage DAC in IHP SG13G2. One rppd
ladder of about 10-bit accuracy works in current mode between analog ground and the two
virtual grounds of a fully differential OTA. At power-up a sequencer trims the OTA's offset,
measures each of the five most significant carries with an AC-coupled comparator, and stores
a correction word for each. In operation the words of the active bits are summed and drive a
10-bit sub-ladder that injects 1/8 LSB steps at the virtual grounds. The DAC updates at
250 kS/s from a 4 MHz clock on one supply of 1.08 to 1.32 V, from -40 to 85 C.

```
 data[11:0], load ─┐                    vcm 0.55 V   ibias 10 uA
 clk 4 MHz, rst_n ─┤                          │         │
             ┌─────┴──────┐ bits   ┌───────┐  ┌┴─────────┴─┐ out_p ──┬── 5 pF
  ready ◄────┤ flecal_seq ├───────►│ drive ├─►│ ladder+Rf  │◄──────┐ │
             │  (logic)   │ sub    ├───────┤  │  sum_p/n ◄─┼─ OTA ─┘ │
             │            ├───────►│ drive ├─►│ subladder  │ out_n ──┼── 5 pF
             └─────┬──────┘ trim ──────────────────────────► OTA    │
                   │ sense, store, swap,  ┌───────────┐              │
                   │ strobe               │   comp    │◄─────────────┘
                   └─────────────────────►│ (outputs  │◄── sum_p/n while
                          dout ◄──────────┤  or sums) │    the OTA is trimmed
                                          └───────────┘
```

## Results

The figures below come from the `.ci/run` of commit 5f00cac on a clean clone, which ran
`signoff run` on `signoff/flecal.toml` and `signoff/flecal_ladder.toml` at tt (1.2 V, 27 C),
slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C). The ladder is drawn, and the
whole-circuit benches (cal, settle, loop, startup, power, transfer) simulate its extraction
with the other blocks as schematics (extracted). The comparator and OTA block benches are
schematic. The model rows run the real-number model on block simulations of each instance,
with the extracted ladder (model). Rows with seeds draw the kit's mismatch at fixed seeds 1, 2
and so on, and rows of 40 instances give the worst.

| Figure | Limit | tt | slow | fast | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| INL after calibration, worst of 40 | 1.0 LSB | 1.35 LSB | 1.36 LSB | 1.35 LSB | model | model | missed, 2, 2 and 3 of 40 |
| DNL after calibration, worst of 40 | 0.8 LSB | 0.43 LSB | 0.39 LSB | 0.77 LSB | model | model | met |
| INL before calibration, worst of 40 | printed | 1.78 LSB | 1.85 LSB | 2.15 LSB | model | model | printed |
| SNDR after calibration, worst of 40 | 70 dB (stretch) | 68.8 dB | 68.7 dB | 68.8 dB | model | model | missed, 3 of 120 |
| Model against transistors at 16 codes, seeds 1 and 2 | 0.5 LSB | 0.10, 0.04 LSB | 0.04, 0.08 LSB | 0.05, 0.19 LSB | cal | extracted and model | met |
| Calibrated carry step error, worst of bits 7 to 11, seeds 1 and 2 | 0.5 LSB | 0.083, 0.128 LSB | 0.107, 0.108 LSB | 0.160, 0.135 LSB | cal | extracted | met |
| Voltage between the summing nodes after the trim, seeds 1 and 2 | +-15 uV | -6.43, -7.71 uV | -8.36, +0.05 uV | -4.62, +1.10 uV | cal | extracted | met (own row) |
| Full-scale settling to 0.5 LSB, 5 pF per side | 2 us | 1.33 us | 1.39 us | 1.24 us | settle | extracted | met |
| Differential phase margin, worst of codes 0, 2048, 4095 | 60 deg | 74.0 deg | 82.7 deg | 65.2 deg | loop | extracted | met |
| Common-mode phase margin, worst of the three codes | 60 deg | 71.5 deg | 76.4 deg | 66.1 deg | loop | extracted | met |
| OTA open-loop DC gain, worst of the three codes | 90 dB (plan) | 100.4 dB | 100.8 dB | 94.6 dB | loop | extracted | printed |
| Start-up from outputs held at vdd and at vss, and after a 100 us ramp | 10 us | 2.74 us | 2.76 us | 2.53 us | startup | extracted | met |
| Supply power, comparator running | 1.2 mW | 0.820 mW | | | power | extracted | met |
| End-point INL at seven codes without mismatch, worse of -40 and 85 C | 1.0 LSB | 0.05 LSB | 0.11 LSB | 0.09 LSB | transfer | extracted | met (own row) |
| Output common mode less vcm, farthest of the seven codes, at -40 and 85 C | printed | +0.24, +0.84 mV | +1.07, +2.09 mV | -0.14, +0.06 mV | transfer | extracted | printed |
| Comparator offset after storage, worst of 10 seeds | 100 uV | 18.5 uV | 13.3 uV | 28.7 uV | comp_offset | schematic | met |
| Comparator offset before storage, worst of 10 seeds | printed | 4066 uV | 4242 uV | 3905 uV | comp_offset | schematic | printed |
| Comparator threshold shift from a 24 mV, 0.3 us glitch, worst of 10 seeds | 12 uV | 1.93 uV | 0.54 uV | 7.27 uV | comp_offset | schematic | met (own row) |
| Comparator input noise, .noise estimate with kT/C | 40 uV (stretch) | 81.5 uV | | | comp_noise | schematic | missed |
| OTA trim range, words 0 and 511 | +-2.4 mV | -3673, +3658 uV | -2793, +2782 uV | -4464, +4444 uV | ota_trim | schematic | met (own rows) |
| Sequencer's checks around the model, 69 in 7 cases | 0 failed | 0 | | | seq | model and RTL | met |
| Output bits X or Z after reset with every input X | 0 | 0 | | | seq | RTL | met |
| Routing violations of the sequencer | 0 | 0 | | | flow | OpenROAD | met |
| Setup and hold slack at the slow and fast Liberty corners, 5% derate | 0 ns | | 7.554, 0.312 ns | 9.020, 0.102 ns | flow | OpenROAD | met |

The INL row is missed by the two or three instances at each corner whose feedback resistors
differ most. The CMFB holds the output common mode, so unequal Rf move the summing-node
voltage, and with it every leg current, with the code. Each Rf built from 60 units instead of
15 brings the worst of 40 instances at tt to 0.72 LSB with the schematic ladder, and waits for
the ladder to be drawn again (`doc/notes/model-inl-attempts.md`). The stretch SNDR row is
missed by the same instances. The DNL row's 0.77 LSB at fast comes from instance 8, whose
offset word came out at -4.0 steps, so that its word 11 saturates at 63
(`doc/notes/model-offset-word-noise.md`).

The sequencer tracks 256 comparisons a search, because each decision sees about 270 uV rms
of noise at tt (model), and calibration takes 7.41 ms. The drawn ladder has zero DRC errors and
matches its schematic in LVS (`signoff/flecal_ladder.toml`). Its settling row stays open there
only because the other blocks are not drawn yet. One `cal` run took 1383 to 1447 s of ngspice
time, and the whole `.ci/run` 39.9 minutes of wall time and 244.3 CPU minutes on an 8-core
2.0 GHz machine, over the aim of 30 minutes and 150 CPU minutes. The circuit of commit
dcc9199, before the CMFB change, took 1105 s a `cal` run at tt where that of 5f00cac took 1142
to 1163 s, four runs side by side on the same machine, so the growth from the 709 to 751 s of
the `.ci/run` of commit e8ccf74 is not the CMFB change's.
Rows that are not met, and parts that are not built yet, are listed in `signoff/pending`.

## Getting started

You need the tools of the machine image: ngspice 45 with d_cosim and the Icarus shim,
Icarus Verilog, Yosys with read_slang, Magic and Netgen, OpenROAD with OpenROAD-flow-scripts
in `$FLOW_HOME`, KLayout, tclsh 8.6, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. The last line that `signoff run`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | runs the whole-circuit calibration at the typical corner and prints the carries, the words and the settled codes |
| `make check` | runs the own tests, draws and extracts the ladder, then runs `signoff run` on `signoff/flecal.toml` and `signoff/flecal_ladder.toml`, then prints `signoff/pending` |
| `make test` | runs the own tests only |
| `make layout` | draws the ladder with Magic into `build/layout/flecal_ladder.gds` |
| `make extract` | extracts the drawn ladder and prepares it for simulation |
| `make flow` | takes the sequencer through the OpenROAD flow and prints its routing and slack figures |
| `make plots` | redraws the datasheet plots from the last runs of `make check` (needs gnuplot: `apt-get install gnuplot-nox`) |
| `make layout-plot` | redraws the picture of the ladder's layout (needs KLayout's Python module) |
| `make flow-plot` | redraws the picture of the routed sequencer after `make flow` (needs KLayout's Python module) |

`.ci/run` installs the Debian packages it needs, builds the sequencer from source, runs
`make check` with an empty home folder, and prints its wall and CPU time.

## Blocks

| Cell | File | Contents |
|---|---|---|
| flecal_ladder | spice/flecal_ladder.spice, layout/flecal_ladder.tcl | 363 rppd units of 1 x 80 um: 12 legs, termination, series R and both Rf, NMOS switches of identical 0.3/0.13 um fingers, lead capacitors across Rf (netlist generated by scripts/gen_ladder.tcl, layout drawn by Magic from the same sizes in scripts/ladder_plan.tcl) |
| flecal_subladder | spice/flecal_subladder.spice | 10-bit ladder of 0.5 x 1280 um units with its switches; the word bit drives one switch of a leg and an inverter the other (generated by scripts/gen_ladder.tcl) |
| flecal_drive | spice/flecal_drive.spice | make-before-break driver of one leg, bits 6 to 11 |
| flecal_drive_small | spice/flecal_drive_small.spice | two-inverter driver of bits 0 to 5 and the termination |
| flecal_ota | spice/flecal_ota.spice | two-stage Miller OTA, PMOS input, folded cascode, CMFB on the output stage, 9-bit offset trim from the tail's bias |
| flecal_comp | spice/flecal_comp.spice | input selection and swap (PMOS wells tied to the signal, under 20 ns at slow), series input capacitors, two-stage preamplifier with output offset storage, two-stage latch |
| flecal | spice/flecal.spice | top subcircuit that connects the blocks |
| flecal_seq | rtl/flecal_seq.sv, flow/ | sequencer, data register and correction adder, and its OpenROAD flow |
| flecal_model | model/flecal_model.sv, model/model.tcl | real-number model of the whole DAC and the bench that feeds it from block simulations |

The sub-ladder unit is 0.5 x 1280 um, 16 times the main unit's length where the
specification describes 32 times. It has the resistance of a 1 x 2560 um strip with a third
of its strip capacitance, which the settling needs, at about 1.4 times its mismatch.

The drawn ladder is 605 x 265 um. Its units form one common-centroid row of strips with two
vss dummies at each end, the switch fingers stand in columns along the summing-node buses,
and the script prints the worst bus resistance from a leg to the sense point that it drew
(0.182 Ohm, against 0.35 Ohm). Every whole-circuit bench simulates its extraction. Magic
writes each switch finger as its own transistor and leaves the substrate under each strip as
a floating net, so `make extract` merges each switch's fingers into one device of ng fingers
and ties those nets to vss (`scripts/prepare_extracted.tcl`); the configurations name the
result as the ladder's extraction, and signoff's pex check holds it against the schematic.

The ports of the top subcircuit `flecal` are listed below. Digital inputs swing from 0 to vdd.

| Port | Direction | Function |
|---|---|---|
| out_p, out_n | output | differential output, 0.30 to 0.80 V each |
| vcm | input | 0.55 V common-mode reference |
| ibias | input | 10 uA bias current into the OTA |
| b0 .. b11, term | input | code bits and the termination leg (1 steers a leg to sum_p) |
| s0 .. s9 | input | sub-ladder word, 512 for no correction |
| t0 .. t8 | input | OTA offset trim word, 256 for no correction |
| sense | input | 1 connects the comparator to the summing nodes instead of the outputs |
| store, swap, strobe | input | comparator phases |
| dout | output | comparator decision, held from one strobe to the next |
| vdd, vss | supply | |

## Calibration

After rst_n rises the sequencer waits 12 us for the OTA, then runs these searches. One
comparison takes 14 clocks: 1.5 us of store phase in state B, one guard clock in which the
comparator has stopped sampling and the code has not moved yet, 1.5 us of compare phase in
state A, then one clock of strobe, still in state A. The first comparison of a search gets
2 us more of store phase. Calibration ends 7.41 ms after rst_n rises with the default
M = 256, and 0.24 ms with M = 0.

| Search | State B | State A | Result |
|---|---|---|---|
| OTA trim, two orders | code 2048, comparator on sum_p and sum_n, swapped | the same, not swapped (the second order the other way round) | mean of the two trim words |
| comparator offset | code 2048, sub-ladder 512 | code 2048, sub-ladder 512 + word | offset word |
| carry of bit k, k = 7 .. 11 | X = 2^k (2m + 1) - 1 with the termination on sum_p and the words of the calibrated bits in X | X + 1 with the termination on sum_n and the trial word | found word less the offset word, saturated to 7 bits |

Each search is a binary search followed by M tracking comparisons (parameter M, 256 by
default), and its word is the rounded mean of the tracking steps. M is large because each
decision sees about 270 uV rms of noise at tt (the comparator's 81 uV and the DAC output's
182 uV in each of the two phases), nine search steps, and because word 11 carries the errors
of the words below it and 16 times that of the offset word. A code loaded during
calibration is kept, and it is applied with its correction when ready rises. With no load,
the DAC shows code 2048. If the OTA's offset lies beyond the trim range, the trim word stays
at 511 (or near 0) instead of wrapping.

## Model

`model/flecal_model.sv` is a real-number model of the whole DAC, driven by the unchanged
sequencer. It solves the node equations of the main ladder with the resistance of every leg
(with its switch) and every series element, the sub-ladder's leg currents, both feedback
resistors, the OTA's gain and its offset after the trim, and the CMFB's sense ratio, and it
gives the comparator its offset after storage and Gaussian noise from a fixed seed.

The command bench `model` (`model/model.tcl`) simulates the blocks of its own corner and
mismatch seed through signoff's header and netlist, with the extracted ladder, and writes
their figures into a parameter file. The ladder's elements come from pairs of legs at DC
operating points (its ports only, so the extraction serves as well as the schematic), the
sub-ladder's currents from one-hot words, the OTA's gain, offset and trim step from its loop
with the sample's own ladder, and the comparator's offset and noise from two short transients
and a .noise run. The ladder and OTA decks place the blocks in the order of the top cell, so
that they meet the same mismatch draw as the whole circuit at that seed. The model then
calibrates with M = 256, sweeps every code with and without the carry words, and the bench
prints inl_raw_lsb, inl_cal_lsb, dnl_cal_lsb and sndr_cal_db (end-point LSB, a coherent tone of
1021 cycles in 4096 samples at 0.98 of full scale, static). One run takes about 8 CPU
seconds.

`cal` measures the same blocks after its transient, runs the model with the words that the
transistors found, and prints model_error_lsb, the largest difference at its 16 settled codes
after a common gain and offset fit.

## Sequencer

`tests/seq_tb.sv` is the sequencer's self-checking testbench around the model. The bench
`seq` runs it on seven cases from `tests/cases/seq_cases.tcl`: a ladder about 10-bit accurate
with a reset in the middle of the bit-9 search, the OTA's offset near each end of the trim
range and beyond it, and carries beyond the word range. It checks the calibration time, a code
loaded before and after ready, the null between the summing nodes, the carry steps, the words
and trim words held at their ends, and the outputs during a reset in a search. The same bench
runs the reset test `tests/seq_reset_tb.sv` in Icarus, which holds every input at X, asserts
and releases rst_n, and counts every output bit that is X or Z for 80 clocks.

`make flow` takes the sequencer through the kit's stock OpenROAD flow for sg13g2_stdcell at
4 MHz (`flow/`), and prints the routing violations and the setup and hold slack at the slow
and fast Liberty corners with a 5% derate. `doc/notes/flow-sequencer.md` describes its
settings.

## Verification

`signoff/flecal.toml` lists the leaf cells and the benches, and includes the locked limits in
`signoff/flecal.limits.toml`. `signoff/flecal_ladder.toml` judges the drawn ladder: zero DRC
errors, an LVS match, and the full-scale settling of the whole circuit with the ladder
extracted, under its own locked limits. Every whole-circuit bench of both simulates the
extracted ladder, with the other blocks as schematics.

The whole-circuit bench `cal` runs one ngspice transient with the sequencer cosimulated in
Icarus through d_cosim, from the supply ramp through calibration to 16 settled codes, at two
fixed mismatch seeds. It uses M = 0, because ngspice devices make no noise in a transient, so
tracking would only repeat the last decision. Its tolerances are reltol 1e-5 and vntol 1e-7,
because one search step is 30 uV, with trapezoidal integration. The 4 MHz clock is made in the
cosimulation top, and `cal` fails a run whose strobe edges leave the 250 ns grid.

| Bench | Kind | Figures |
|---|---|---|
| cal | command, d_cosim | carry_error_lsb, each carry's error, each word, trim_residue_uv, strobe_spread_ns, ngspice_s, model_error_lsb |
| model | command, block decks and Icarus | inl_cal_lsb, dnl_cal_lsb, inl_raw_lsb, sndr_cal_db, the words, block figures |
| seq | command, Icarus, no corners | failures, checks, reset_unknowns |
| flow | command, OpenROAD, no corners | route_violations, setup and hold slack at slow and fast, logic_power_uw |
| settle | deck | settle_us (in both configurations) |
| loop | deck, one code an operating point | pm_dm_deg, pm_cm_deg, dc_gain_db, unity-gain frequencies |
| startup | deck | settle_us, from outputs held at vdd and at vss with the supply up, and after a 100 us ramp |
| power | deck | supply_mw |
| transfer | deck, one transient, `scripts/transfer.tcl` after it | inl_lsb, output_cm_offset_mv, output_cm_spread_mv, sum_cm_spread_uv, lsb_uv |
| comp_offset | deck, search | offset_stored_uv, offset_raw_uv, glitch_shift_uv |
| comp_noise | deck, .noise | noise_uv |
| ota_trim | deck | trim_low_uv, trim_high_uv |

Own rows hold the OTA's trim residue in `cal` (+-15 uV), the comparator's recovery from a
24 mV, 0.3 us glitch at the code move (12 uV), the trim range (+-2.4 mV, three sigma of the
OTA's offset over seeds 1 to 20 of `benches/blocks/ota_offset.sp`) and the calibrated INL of
instances 1 and 2 at tt (`inl_typical`, 1.0 LSB). The own row `transfer_inl` holds the
end-point INL of the whole circuit without mismatch at codes 0, 1024, 1365, 2048, 2730, 3072
and 4095 to 1.0 LSB at every corner, each at -40 and at 85 C, so that slow devices are also
run hot at the low supply. Each code is held for 4 us in one transient from the supply ramp,
and its level is the mean of the last 0.5 us, because the whole circuit's operating point does
not converge at every corner.

Four planted faults are patches that signoff applies to a copy: a leg driver's input gate on
vdd (`power`), a CMFB sense resistor at half its length (`inl_typical`, through the model), a
termination leg wired to the wrong node in the drawn ladder (LVS of `signoff/flecal_ladder.toml`)
and carry words that wrap instead of saturating (`sequencer_bench`).

The block decks in `benches/blocks/` are for design work (`signoff sim
benches/blocks/blocks.toml BENCH --corner tt`); `benches/blocks/crossed.toml` runs them at
crossed corners of devices, supply, temperature and passives, outside CI.

The own tests (`make test`) check the Tcl measurement code of `cal`, of `transfer`, of the
model bench and of the flow, the preparation of the extracted ladder, and the model against
parameter files with planted errors, with known answers and broken inputs. They check that
the ladder netlists are what their generator writes, and synthesise the sequencer with Yosys.
Two cases of the model tests are listed misses, printed with their reason and not counted as
failures: with M = 256 the offset word of their parameter file reads half a step off, which
grows into word 11, so their expected words 11 are not reached while their INL parts hold.
Design notes on failures met on the way are in `doc/notes/`, and the review table is
`doc/design_review.rst`.
