Design review
=============

The plan was reviewed before design work began, and a second reading of the plan and the
specification added four cases later. Each row gives the failing case, its severity, the fix
in the design, and the run or test that covers it. Where the covering run is not built yet,
the row says so, and the item stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 0.3 mV between the virtual grounds bends the ladder by about 2.5 LSB of INL. The
       error depends on products of code bits, and every carry measurement is blind to it.
     - Serious
     - A 9-bit OTA offset trim (about 10 uV a step) is searched before the carries. The
       comparator reads the summing nodes directly during that search (see C1).
     - ``cal`` prints ``trim_residue_uv`` (extracted). The model takes each instance's OTA
       offset and trim step, and its ``inl`` row shows the residue's effect.
   * - R2
     - Unequal switch drops in the uncalibrated legs (bits 0 to 6 and the termination) move
       each leg by about 0.7 LSB per 0.1 mV, up to several LSB of DNL at the slow corner.
     - Serious
     - Every switch is built from identical 0.3/0.13 um fingers, one for bit 0 and the
       termination, doubling with each bit. The unit of 5 um2 that the plan named leaks
       0.5 nA of gate current at tt and 5.6 nA at fast, more than the 3.5 nA that bit 0
       carries, so the finger scaling keeps both on-resistance and leakage in proportion to
       the leg current. Drops are equal to 0.1 uV at tt and slow without mismatch. This
       departs from the plan's unit of 5 um2.
     - Block deck ``benches/blocks/ladder_dc.sp`` (tt and slow, schematic) and ``cal`` at two
       seeds. The model takes each leg with its switch as drawn by the seed, and the ``dnl``
       row (40 instances, every corner) is met.
   * - R3
     - The comparator's and the DAC's noise reach 0.3 to 0.47 LSB per decision against a
       1/8 LSB step.
     - Serious
     - Each search ends with M tracking comparisons whose rounded mean is the word (M = 16
       by default at first, 256 since the model showed 270 uV of noise a decision, R27 to
       R31). The preamplifier bandwidth is 0.78 MHz.
     - The ``inl`` and ``dnl`` rows (model, 40 instances, every corner) and
       ``comparator_noise``. ``cal`` runs with M = 0 because ngspice devices are silent in a
       transient.
   * - R4
     - At 0.55 V common mode and 0.25 V between the states, a PMOS or NMOS input pair has no
       headroom at the slow corner.
     - Serious
     - Series input capacitors sample state B while the preamplifier inputs are reset near
       0.33 V, so the preamplifier sees only the difference.
     - ``comp_offset`` at 0, +-0.125 and +-0.25 V, and ``carry_step`` at the slow corner.
   * - R5
     - 80 dB of OTA gain leaves 0.7 LSB of INL near code 171 and its complement.
     - Serious
     - Folded-cascode first stage with gain-boosted NMOS cascodes, aimed at 90 dB.
     - ``loop`` prints ``dc_gain_db``. ``cal`` measures codes 171 and 3924. The model takes
       the OTA's gain at three output levels, and ``model_agreement`` compares it with the
       transistors at those codes.
   * - R6
     - Word 11 piles up the errors of the words below it and may leave its range.
     - Serious
     - Units of 1 x 80 um, and stored words that saturate instead of wrapping.
     - ``sequencer_bench`` (words driven past their range saturate). The ``model`` bench
       prints every word, and the datasheet gives their spread and the largest against its
       range.
   * - R7
     - A start-up limit of 10 us cannot hold while calibration moves the outputs.
     - Serious
     - The ``startup`` bench holds rst_n low at code 2048 and times the outputs only. The
       sequencer waits 12 us.
     - ``startup`` row.
   * - R8
     - With the outputs at vdd first, the virtual grounds sit at 0.58 V and starve the input
       pair.
     - Serious
     - The CMFB acts on the output stage, and the first-stage CMFB trims only part of each
       sink.
     - ``startup`` from outputs at vdd and at vss.
   * - R9
     - No configuration could check the drawn ladder.
     - Serious
     - The drawn ladder gets its own configuration of kind analog.
     - Not built yet: the ladder is not drawn.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Each Rf has 15 units, so the two differ by about 0.07% (one sigma). With the
       comparator on the outputs, the trim search nulls (Rf_p - Rf_n) times the ladder
       current as well, and leaves about 90 uV between the virtual grounds, six times the
       15 uV budget.
     - Serious
     - The comparator reads the summing nodes during the trim search (``sense``), with the
       inputs swapped between store and compare. The search runs in both swap orders and
       the two words are averaged, which cancels the comparator's own offset.
     - ``benches/blocks/ladder_rf.sp`` at seeds 1 and 2 (tt, schematic) shows the case: an
       output-based trim would leave -25 and +51 uV between the virtual grounds. The own
       row ``trim_residue`` holds the new search within +-15 uV at every corner (``cal``). ``tests/seq_tb.sv`` checks the averaged
       trim word against a known offset.
   * - C2
     - Mismatch of the CMFB sense resistors makes the sensed common mode follow the
       differential output, which moves V(sum) and bows the transfer curve by about
       0.7 LSB at one sigma. Calibration cannot see a bow.
     - Serious
     - Each sense resistor is 20 units of 5 x 100 um (10,000 um2). Sense-resistor and Rf
       mismatch must be parameters of the model and lines of the INL budget.
     - Not built yet: the model and its INL row. The case stands in the pending list.
   * - C3
     - The 2560 um sub-ladder strips carry about 0.36 pF each to the substrate, which hold
       charge after a full-scale step and spoil settling.
     - Serious
     - The kit's rppd model carries that capacitance to its bulk pin (358.6 fF per unit in
       ``benches/blocks/ladder_unit.sp``), so the schematic includes it. With 1 x 2560 um
       units ``settle`` gave 3.6 us at tt, with a tail of about 0.7 us holding 1% of the
       step. The sub-ladder unit is now 0.5 x 1280 um, the same R with a third of the
       capacitance. Together with the lead capacitors across Rf and the faster trim
       reference, ``settle`` gives 2.00 us at tt.
     - ``settle`` with the sub-ladder in the circuit, at every corner.
   * - C4
     - A code loaded before ready rises has no defined result, and a host's only write can
       be lost.
     - Moderate
     - The data register captures every load, during calibration too. When ready rises the
       last loaded code, or 2048 if none, is applied with its correction.
     - ``sequencer_bench`` (bench ``seq``) checks a code loaded before and after ready.

Findings of the review of the first circuit
-------------------------------------------

The first whole circuit was read as netlists, benches and waveforms of one CI run. Each row
names the run that covers the fix; figures are from the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Calibrated carry errors grew with the bit to 1.00 LSB at tt and 1.45 LSB at slow. At
       each move between the states the outputs jumped by 15 to 30 mV, and the comparator's
       preamplifier (two poles near 0.78 MHz) still held the glitch at the strobe: a 24 mV,
       0.3 us glitch moved its threshold by about -600 and +580 uV at tt.
     - Serious
     - Both ends were mended. The preamplifier's bandwidth is 2.2 to 3.1 MHz and no storage
       node saturates, so the same glitch moves the threshold by at most 7.7 uV (fast, seed 9).
       The glitch itself is smaller: drivers sized with their switches made it worse (37 mV),
       because one large switch and twelve small ones share their channel charge between
       source and drain differently. The same small make-before-break driver on every leg
       lets the large switches' gates move slowly, and the bit-11 glitch falls to 8.5 mV at
       tt and 2.3 mV at slow (``benches/blocks/carry_glitch.sp``, extracted ladder at slow),
       with 6 uV left 0.9 us after the move at slow.
     - ``carry_step_typical`` and ``carry_step`` (``cal``, two seeds, every corner, extracted
       ladder); own row ``comparator_glitch_shift`` (``comp_offset``, 10 seeds, every corner).
   * - R11
     - One ``cal`` run took 20 CPU minutes alone and about 42 inside signoff, and CI took
       46 minutes and 339 CPU minutes on 8 cores.
     - Serious
     - Matrix load was 80% of the time: about 10 us a PSP transistor and 2 us an rppd unit
       for each Newton iteration. The clock is now made in the cosimulation top (7214 against
       2735 timepoints over the first 40 us at tt), and ``cal`` fails the run unless every
       strobe edge lies on the 250 ns grid (spread 0.000 to 0.007 ns). Transistors went from 715
       to 304 (make-before-break drivers of 10 devices on bits 6 to 11 and two inverters on
       the small legs, one inverter a sub-ladder leg, trim units and sense resistors merged in
       the OTA, the comparator's selection logic in two levels of gates). The
       codes step in rising order in 3 us windows. The tolerances stay: reltol 1e-4 changed
       the trim residue from -7.2 to -18.0 uV and two words by up to three steps at tt,
       seed 1, and reltol 1e-4 with chgtol 1e-16 gave the 1e-5 figures at the same cost.
     - ``cal`` prints ``ngspice_s``; ``.ci/run`` prints its wall and CPU time. The CI run of
       commit 0b0daeb took 18.2 minutes and 115 CPU minutes on 8 cores, and each ``cal`` run
       802 to 867 s. The 6 CPU minute aim for one ``cal`` run is not met (``signoff/pending``).
   * - R12
     - ``loop.sp`` held three copies of the circuit in one operating point, which did not
       converge at slow in 30 minutes, and it rebuilt the top's wiring.
     - Serious
     - One copy of ``flecal`` from ``spice/flecal.spice``, codes 0, 2048 and 4095 stepped with
       alterparam, each with its own operating point. Nodesets on the OTA, the leg gates and
       the comparator's latch let every point converge by Newton's method alone. The probes
       sit inside the OTA as 0 V sources.
     - ``phase_margin_dm`` and ``phase_margin_cm`` (``loop``, every corner).
   * - R13
     - Comparator offset after storage 270.5 uV at fast, 8 of 10 seeds over 100 uV.
     - Serious
     - The latch's own offset, divided by a preamplifier gain of about 60 at 85 C, was the
       cause: its input pair was in triode when it decided, and the output latch loaded it
       by the held decision. A two-stage latch (a PMOS pair on a steady tail integrating onto
       an NMOS regenerative stage) with buffered outputs gives 31 uV worst at fast.
       ``comp_offset`` now runs the sequencer's timing.
     - ``comparator_offset`` (``comp_offset``, 10 seeds, every corner).
   * - R14
     - Settling 2.20 us at slow against 2 us, 2.00 us at tt.
     - Serious
     - The sub-ladder's tail (R20). With the faster OTA the settle bench gives 1.31, 1.33 and
       1.27 us at tt, slow and fast on the schematic.
     - ``settling`` in both configurations (``settle``, every corner, extracted ladder).
   * - R15
     - OTA gain 88.1 dB at fast against the 90 dB of the INL budget.
     - Moderate
     - At fast the PMOS side of the folded cascode limited the gain, the NMOS sinks sat in
       triode and the short output NMOS loaded the second stage. Longer top loads, a wider
       NMOS cascode, 2 um long sink fingers and a 2 um output NMOS give 94.7 dB at fast and
       100.4 and 100.8 dB at tt and slow.
     - ``loop`` prints ``dc_gain_db`` at every corner.
   * - R16
     - The sub-ladder unit is 0.5 x 1280 um, 16 times the main unit's length where the
       specification describes 32 times.
     - Moderate
     - Kept: the unit has the resistance of the described 1 x 2560 um strip with a third of
       its strip capacitance, which settling needs, at about 1.4 times its mismatch. The
       README states the departure. The model must carry that mismatch.
     - Reading; the model takes each sub-ladder leg's current as drawn by the seed.
   * - R17
     - ``startup.sp`` set the outputs to vdd at t = 0 while the supply was at 0 V, so every
       run was an ordinary power-up.
     - Serious
     - Kit transistors outside the IP hold the outputs at vdd or at vss while the supply
       comes up and release them at 5 us, and a third case ramps the supply over 100 us.
       Held at vdd at slow, the summing nodes sit at 0.575 V and the input pair is off;
       the outputs recover within 3.56 us.
     - ``startup`` (every corner, one circuit a run).
   * - R18
     - With M = 0 each trim order ends at a half result of 2r + 1, so an offset beyond the
       range gave 1023 in both orders and the 9-bit trim word wrapped to 0.
     - Serious
     - The mean of both orders is held at 511.
     - ``sequencer_bench`` drives the trim beyond both ends of its range; ``trim_residue``
       (``cal``).
   * - R19
     - The trim range was +-1.80 mV at slow, 2.1 sigma of the OTA's offset, with a missing
       step at words 256 and 257.
     - Serious
     - The reference is one finger of the tail's own bias, every mirror shares its master's
       finger width and single long fingers replace the series stacks. The range is +-2.79
       to +-4.46 mV with even steps, against an offset sigma of 0.78 mV (``ota_offset``,
       seeds 1 to 20, tt).
     - Own rows ``trim_range_low`` and ``trim_range_high`` (``ota_trim``, every corner,
       +-2.4 mV, 3 sigma).
   * - R20
     - After the rising full-scale step the output decayed with one slow time constant of
       about 0.26 us, holding the settling at 2.00 us at tt.
     - Serious
     - The sub-ladder's slowest mode soaked up charge while sum_n rose about 120 mV during
       slewing, and the charge grows with the area of that excursion. A faster OTA (40 uA
       tail, 160 um2 input pair, 200 uA output stage) cuts the tail from about 67 to 20 LSB.
     - ``settling`` (``settle``, every corner).

Findings of the corner runs
---------------------------

The carry errors at slow traced back to levels that were still moving when the comparator
sampled them. The longer comparison that fixes it changes the calibration sequence, so the
changed timing was reviewed against the specification alone before it was built. R21 is the
failing case, R22 to R25 are the review's findings, and R26 is a miss of the same corner runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - Calibrated carry errors of -0.41 and +0.51 LSB at slow (seeds 1 and 2) and +0.14 to
       +0.23 LSB on every bit at fast (``cal``, extracted ladder). After each code move the
       output settled with a tail of about 0.25 us, the sub-ladder's slowest mode excited by
       the summing-node glitch, and at slow the comparator's input path lagged the output with
       about 0.24 us: two transmission gates in series pass the outputs at 0.557 V with 0.52 V
       of gate drive. At the end of the store phase, 1.0 us after the move back to state B, the
       comparator's input sat 196 uV below the output in the bit-11 search at slow, seed 1,
       and the state-A level at the strobe still lacked about 30 uV. The offset search, in
       which the code does not move, sees neither.
     - Serious
     - Store and compare phases of 6 clocks (1.5 us), so one comparison takes 14 clocks. The
       same cal runs then give 0.07 and 0.17 LSB at slow, 0.11 and 0.06 LSB at tt and 0.11
       and 0.09 LSB at fast, with ngspice_s within 2% of the 10-clock runs. The comparator's
       input gates were mended as well: each PMOS has its well tied to its signal side and is
       16u in 4 um fingers, the summing nodes pass through an NMOS alone, and a 1u switch
       shorts the preamplifier's inputs while storing. ``comp_input`` reads 19.1 ns at slow
       against 239.8 ns before, and at most 14.2 ns at the crossed corners.
     - ``carry_step_typical`` and ``carry_step`` (``cal``, two seeds, every corner, extracted
       ladder).
   * - R22
     - A common 0.2 LSB bias cannot explain errors from -0.41 to +0.51 LSB at slow. Once the
       tail is gone, bit 11 at slow, seed 1, was expected to move from -0.41 to about -0.55 LSB.
     - Serious
     - The run with the new timing gave -0.02 LSB on that bit. Its negative error came from
       the input lag on the state-B level, which the longer store phase removes as well.
     - ``carry_step`` at slow.
   * - R23
     - The residues are larger and slower than one 0.25 us time constant: at slow, state B at
       the store end sat 22 to 30 uV above its settled value, with a slope that gives about
       0.4 us, so 6 clocks were expected to leave 7 to 16 uV (up to 0.065 LSB).
     - Moderate
     - 6 clocks kept, 5 clocks dropped. The measured carry errors with 6 clocks stay within
       0.17 LSB at every corner.
     - ``carry_step`` at every corner.
   * - R24
     - CI was already at 154 CPU minutes against 150, and the longer comparison adds about 850
       timepoints to a cal run.
     - Moderate
     - The extracted ladder's capacitors that join the same two nets are summed (3716 into
       2259, ``scripts/prepare_extracted.tcl``). Over the first 60 us of a slow cal run this
       took the transient from 191.6 to 170.1 s with the same timepoints.
     - ``.ci/run`` prints its wall and CPU time; ``cal`` prints ``ngspice_s``.
   * - R25
     - The documents gave the calibration time for seven searches. There are eight (two trim
       orders), 60 binary and 8 M tracking comparisons, so ready rises 237.9 us after rst_n
       with M = 0 and 685.9 us with M = 16.
     - Minor
     - The README and the datasheet gave 0.24 and 0.69 ms, and give 7.41 ms since M is 256.
     - ``sequencer_bench`` checks the time from rst_n to ready at the default M.
   * - R26
     - Trim residue of -20.6 uV at fast, seed 2, against 15 uV, in the CI run before the
       comparator's input gates were mended. ``cal`` searches the trim with no dithering, so up
       to one step stays between the summing nodes, and the step is 17.9 uV at fast. The trim
       current keeps a fixed ratio to the tail current, while the input pair's
       transconductance near weak inversion falls as 1/T, so the range grows from +-2.79 mV at
       slow to +-4.46 mV at fast.
     - Serious
     - Not fixed yet. A reference that holds an NMOS gate-source voltage across an rppd
       resistor gave steps of 10.0, 11.5 and 12.1 uV at slow, tt and fast in ``ota_trim``, but
       with it the whole circuit's operating point no longer converged by Newton's method in
       ``loop`` (tt at code 4095, slow at code 2048, whatever the nodesets), so it was not
       adopted (``doc/notes/ota-trim-range.md``). With the present draws every residue lies
       within 8.4 uV.
     - ``trim_residue`` (``cal``, two seeds, every corner); the open item stands in
       ``signoff/pending``.

Findings of the model runs
--------------------------

The real-number model, fed by block simulations of each of 40 mismatch instances, found the
decision noise 4.5 times the plan's figure and a bow from the feedback resistors' mismatch.
Raising the tracking count M changes the calibration sequence, so that change was reviewed
against the specification alone before it was built. R27 to R31 are that review's findings.
Rebuilding each Rf from more units changes the ladder's units, and it got a review of its own
(R32 onward). The runs are in ``doc/notes/model-inl-attempts.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At M = 256, 3 of 40 instances at tt still exceed 1 LSB of INL (1.35 LSB). The bow does
       not depend on M. With the output common mode held and the two Rf differing by d, the
       output bows by 0.114 d V at mid-scale, 0.41 LSB at one sigma of d (0.088%), which
       predicts 3.6 misses in 40 together with 0.3 LSB of calibration residue.
     - Serious
     - Not fixed yet. Each Rf built from six strings of ten units halves its mismatch. With
       the schematic ladder the worst INL of 40 instances at tt fell from 1.22 to 0.72 LSB.
       The layout script draws only strings of an odd unit count, so the drawn ladder does not
       have it yet.
     - ``inl`` (``model``, 40 instances, every corner), which stands in ``signoff/pending``
       with its best figure.
   * - R28
     - The plan's runs were at tt only. A sequencer with a noisy comparator of 12.2 steps
       (fast) saturated word 11 in 2 of 300 instances at M = 256, one of them with 1.36 LSB
       of DNL. An offset search four times longer cut word 11's noise from 20.4 to 13.6 steps
       rms with no saturation in 300.
     - Moderate
     - The model was run at slow and fast with M = 256 before it was adopted: word 11 stayed
       within -39 and 54 steps in 120 instances. The longer offset search is not built.
     - ``dnl`` and ``inl`` at every corner.
   * - R29
     - The whole-circuit bench runs M = 0, which ends each search on its last binary step.
       No transistor run exercises tracking or the mean of the tracking steps.
     - Moderate
     - Not changed. A cal run at M = 2 would take 23.5% longer, and the six cal runs already
       take most of the CI's CPU time. Tracking is exercised by the model at 120 instances and
       by the sequencer's testbench around the model.
     - ``sequencer_bench``, ``inl``, ``dnl``.
   * - R30
     - At M = 512 the 8-bit tracking counter stopped each search after 256 steps and divided
       by 512, so the offset word came out 30.2 steps low with no error at build time.
     - Minor
     - The tracking counter and sum are sized from M with $clog2.
     - Own tests (synthesis) and ``sequencer_bench``.
   * - R31
     - The plan gave no CPU time for the model at M = 256. The sequencer alone takes 13 times
       longer than at M = 16.
     - Minor
     - One model run, block simulations included, took 12.3 CPU seconds at tt (40 runs in
       8 min 10 s of user time), and 7.6 s once the model kept each code's ladder matrix
       (tt, seed 1). The whole ``.ci/run`` of f0122fd took 139.7 CPU minutes.
     - ``.ci/run`` prints wall and CPU time.

The review of each Rf built from six strings of ten units found the following. Its rows are
numbered on from R31.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - With ten units in each Rf string, both ends of every string land in the top channel,
       so sum_p and sum_n get no track in the bottom one. The layout script passed its
       centroid check (453 units) and then stopped at the missing track, with no GDS, so
       there is no extraction, DRC or LVS.
     - Serious
     - Not adopted yet, so the drawn ladder keeps three strings of five units. The redraw
       needs a riser for the summing nets from the top channel to the bottom one, as the
       leg ends have, or nine strings of fifteen units (603 units in all).
     - ``make layout`` and ``signoff/flecal_ladder.toml``; the ``inl`` row, which stays in
       ``signoff/pending``.
   * - R33
     - In the present layout the p and n Rf strings are mirror images, so an even gradient
       cancels between them. In the six-string placement p sits in slots 5, 25 and 45 and n
       in 15, 35 and 55, whose mean squared distances from the centre differ by 0.164 of the
       half-width squared. A 0.1% bowl of sheet resistance would then leave 0.016% between
       the two Rf, about 0.08 LSB of bow on every die, which the kit's mismatch model cannot
       show.
     - Minor
     - To be taken into the redraw: the Rf slots mirrored again, and the centroid report
       extended to both sides' mean squared distances.
     - The layout script's centroid report.
   * - R34
     - A settling deck of the reviewer's own (the OTA and the ladder with the kit's models and
       5 pF a side, code 0 to 4095) showed the output common mode jumping by 5.6 mV while the
       outputs slew, and recovering through the CMFB's integrating path with about 0.7 us.
       Its settling to 0.5 LSB took 2.42 us at tt, 2.13 us at slow and 2.25 us at fast.
     - Serious, if the whole circuit shows it
     - Not seen in the whole circuit. In ``settle`` of the CI run of f0122fd (extracted
       ladder, drivers, sub-ladder and comparator, 5 pF a side) the output at tt lies
       0.40 mV from its value at 5.95 us 1.0 us after the step, 0.064 mV at 1.5 us, 9 uV at
       2 us and 0.3 uV at 3 us, so the step has no tail slower than about 0.25 us, and
       settles in 1.33 us.
     - ``settling`` at every corner, whose final value is taken 5.95 us after each edge.
   * - R35
     - The generated netlist says "three strings of five units" in a fixed comment.
     - Minor
     - To be built from rf_strings and rf_units in the redraw.
     - Reading the generated netlist.

Findings of the crossed operating range
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - Slow devices at 1.08 V and 85 C: the CMFB's integrating path saturates and the
       transfer bows 2.5 LSB.
     - Serious
     - Xpci made five fingers of Xpib (25/4 um).
     - ``transfer_inl``, every corner at -40 and 85 C.
