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
     - ``cal`` prints ``trim_residue_uv`` (schematic). The model rows that carry the OTA
       offset are not built yet.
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
       seeds. No mismatch run of the drops yet. The model's DNL row is not built yet.
   * - R3
     - The comparator's and the DAC's noise reach 0.3 to 0.47 LSB per decision against a
       1/8 LSB step.
     - Serious
     - Each search ends with M tracking comparisons whose rounded mean is the word (M = 16
       by default). The preamplifier bandwidth is 0.78 MHz.
     - The model rows at 40 seeds (not built yet) and ``comparator_noise``. ``cal`` runs
       with M = 0 because ngspice devices are silent in a transient.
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
     - ``loop`` prints ``dc_gain_db``. ``cal`` measures codes 171 and 3924. The model rows
       are not built yet.
   * - R6
     - Word 11 piles up the errors of the words below it and may leave its range.
     - Serious
     - Units of 1 x 80 um, and stored words that saturate instead of wrapping.
     - ``tests/seq_tb.sv`` in the own tests (a word driven past its range saturates). The
       model's largest-word print is not built yet.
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
     - ``tests/seq_tb.sv`` checks both cases, in the own tests and in the own row
       ``load_before_ready`` (bench ``seq_cases``).
