.. ===========================================================================
.. design_review.rst  findings on the converter plan and their coverage
.. ===========================================================================

=========================
EDEFA plan review results
=========================

1. Findings
===========

The plan was reviewed by reading, with hand calculations and no circuit
simulation, before any block was designed. Every finding below was fixed in
the plan, and no limit of the specification was eased. The last column names
the bench or row of ``signoff/edefa.toml`` that covers the finding, and says
where that row is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - critical
     - Each preamplifier pair compared like with like, so preamplifiers 0 and
       15 sat 375 mV off balance and a gain of 2.5 needed almost 1 V of load
       drop, starving the folder tails at ss_cold.
     - Differential-difference wiring, so every pair sits at the level shift
       at its crossing. Degeneration, and bleed sources that cap the load
       drop at 0.35 V.
     - ``preamp_gain`` bench, rows ``preamp_gain_j0``, ``_j7``, ``_j15``
       (3 to 4 at every corner).
   * - R2
     - critical
     - The pair at tap 1 left its cascoded tail no compliance at ss_cold, so
       a 5% tail deficit moved the crossing by 1.5 LSB.
     - nfet_01v8_lvt pairs in isolated p-wells tied to their sources, tails
       with at most 0.3 V compliance.
     - ``preamp_headroom`` bench, row ``preamp_headroom`` (50 mV margin at
       ss_cold and ff_hot).
   * - R3
     - critical
     - Trimming at the ladder's 1.0 V and converting at the follower level
       moved the trimmed crossings of preamplifiers 0 and 15 by up to
       0.55 LSB.
     - Source-tied p-wells, followers for a 1.0 V bus within 0.25 V,
       cascoded tails, and a trim bench that measures through the T/H.
     - ``trim`` bench, locked row ``zero_crossing_after_trim``, and the
       ``preamp_shift`` row. The 24 seeded samples of the signoff run stop
       after their first ramp (pending), and the whole runs are listed in
       the README.
   * - R4
     - critical
     - Coarse comparators on the bus against ladder taps moved with the
       common-mode ratio, so at ff_hot code 57 read as 25.
     - Coarse comparators on the summed outputs of preamplifiers 3+4, 7+8 and
       11+12, with equal loads on every preamplifier output.
     - ``sine`` at every corner (locked ``function``), ``coarse`` bench and
       row ``coarse_threshold`` over 8 seeds. The whole-converter DC bench
       at each coarse threshold and fold boundary is not built yet
       (pending).
   * - R5
     - critical
     - The DAC step was six times too large and varied 1.6 times across
       preamplifiers.
     - Unit current mirrored from a replica of the preamplifier pair,
       0.75 mV levels, a full step booked in the budget.
     - ``dac_step`` bench, rows ``dac_step`` (within 20% of 1.5 mV) and
       ``dac_monotonic``.
   * - R6
     - critical
     - One 20 uA diode recharging about 13 pF of gate took up to 520 ns to
       wake.
     - The NMOS gate line stays biased through power-down, and tails switch
       through their cascode gates.
     - ``wakeup`` bench, locked row ``wakeup``.
   * - R7
     - major
     - The SNDR budget closed only at full scale.
     - SNDR budgeted at -0.56 dBFS.
     - Model bench, locked ``sndr`` row (not built yet, pending).
   * - R8
     - major
     - The search and the trim bench took 20 to 29 CPU minutes a sample.
     - Two agreeing decisions end a step, and ramps with CLK stopped.
     - CPU time of each bench is recorded in the README. The rate is about
       ten times the plan's, so the fix does not hold (failure note 1.2).
   * - R9
     - major
     - The T/H kept tracking while its followers were forced off, and the
       first decisions came before the bus settled.
     - BUSY opens both halves of each T/H switch and turns the followers off.
       Waits of 13 and 2 clocks.
     - ``trim`` bench, which also records the bus against its tap pair at
       each of the first ten decisions of the search, row
       ``search_bus_settled``.
   * - R10
     - major
     - The search was not interlocked with power-down.
     - CAL latched and started only when awake. A trial register written to
       TRIM only after its last step.
     - ``logic`` bench in Icarus, locked rows ``logic_bench`` (CAL during PD
       and during the wake count, PD and RST_N in mid-search, a second CAL)
       and ``logic_reset``, with the planted ``search_sign`` fault.
   * - R11
     - major
     - The T/H started tracking 0.2 ns after the strobe, so near Nyquist the
       next sample leaked into the decisions.
     - Tracking starts at least 0.8 ns after the strobe.
     - ``sine`` at every corner (locked ``function``), ``clockgen`` bench,
       row ``track_after_strobe`` (0.8 ns at ss_cold).
   * - R12
     - major
     - The comparator share of INL was booked at three sigma when it was one.
     - Fine comparator offset sigma at most 4 mV, preamplifier times folder
       gain at least 6.
     - ``comparator_offset`` bench, row ``comparator_offset_sigma`` over 8
       seeds.

2. Cases from the second reading
================================

A second reading of the plan raised four cases. Each is kept as a row of the
project's configuration where it held.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - #
     - Case
     - Fix
     - Covered by
   * - 1
     - The sine figure compares codes with a sine fitted to the same codes,
       so a wrong gain, an offset or a frozen converter pass.
     - The sine bench also compares the fitted sine with the applied one.
     - Rows ``sine_fit_gain`` (5%), ``sine_fit_offset`` (1 LSB) and
       ``sine_fit_phase`` (30 degrees) at every corner.
   * - 2
     - The wake-up figure takes the later of VALID and settled codes, so
       wrong codes marked valid pass.
     - The wake-up bench counts every code presented with VALID high that is
       more than 1 LSB from settled.
     - Row ``wakeup_valid_codes`` (none allowed).
   * - 3
     - Trimming at zero level shift misses the pair-to-pair transconductance
       mismatch that acts at the level shift in use.
     - The DAC injects at the pair sources, where it is an exact input
       offset whatever the level shift, a half step during the search
       centres the residual, and the trim bench measures in conversion.
     - ``preamp_shift`` and ``dac_half_step_min``/``_max`` rows at every
       corner, ``trim`` bench over 8 seeds at every corner.
   * - 4
     - A clock stopped before PD rises leaves power-down and the wake timer
       undefined.
     - PD powers the analog blocks down directly and clears VALID and the
       wake count asynchronously. Release is taken at a clock edge.
     - Row ``powerdown_stopped_clock`` and the stopped-clock run of the
       wake-up bench (``wakeup_valid_codes``).

3. Findings on the first landing
================================

The first landing was reviewed by reading its netlists and runs and by runs
of the landed converter outside its own benches. Each finding was fixed in
the plan with no limit eased, and the table gives the bench or row that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - critical
     - No crossing lay beyond either end of the range, so transition 1 sat
       1.5 LSB off at tt and code 63 was out of reach at +420 mV.
     - Out-of-range preamplifiers PL and PH on tap pairs (0, 32) and
       (32, 0), their DACs tied to the end codes, as fifth pairs of folders
       3 and 0 in place of the balancing tails.
     - ``transfer`` bench at every corner, rows ``transfer_end_error``,
       ``transfer_missing_codes`` (codes 0 to 63, with one held sample at
       the centre of each code 5 to 58), ``transfer_middle_codes``,
       ``transfer_wrong_codes`` and ``transfer_overrange_errors``.
   * - R14
     - critical
     - About 15 CPU seconds a clock, so no trim sample could finish in CI.
     - KLU and xtrtol=7 in every whole-converter deck, each DAC bit one
       instance with m and mult, and the unread comparators held in reset
       during the search. A whole trim sample still takes about 35,000
       timepoints and about an hour of CPU.
     - CPU time of every whole-converter bench in the README. With the
       search by folder groups a whole trim sample still takes about 37 CPU
       minutes, so CI runs the first ramp of each of the 24 samples and one
       whole sample without mismatch at every corner
       (``zero_crossing_after_trim`` and ``search_bus_settled`` pending,
       see R20).
   * - R15
     - critical
     - The tail of the tap-1 pair sat in triode, so the crossings of
       preamplifiers 0 and 15 moved with the level shift.
     - Every tail and input device saturated with 50 mV to spare over each
       corner's bus common mode.
     - ``preamp_headroom`` bench and row at ss_cold and ff_hot, and the
       ``preamp_shift`` row.
   * - R16
     - major
     - At ss_cold the bus stood 19.6 mV from its tap pair at the first
       decisions of the search.
     - Each member of the search by folder groups is switched onto its own
       tap pair, and the first wait of 4 clocks covers the bus parking at
       ss_cold (failure note 3.21).
     - Rows ``member_settle`` and ``first_park_settle`` (mux_settle bench,
       every corner), and ``search_bus_settled`` over 8 seeds, open with
       the whole trim samples. The whole samples without mismatch put the
       members' inputs 0.047, 0.120 and 0.018 mV from their tap pairs at
       tt, ss_cold and ff_hot.
   * - R17
     - major
     - The crossing budget assumed a 3 mV comparator, 0.2% pair mismatch
       and an exact DAC step, and had no half step.
     - Budget table from the block limits, a half step during the search,
       and 0.5 mV of comparator offset at the folder input.
     - ``dac_step`` bench (half step), ``comparator_offset_sigma`` and
       ``fold_gain`` rows, and the trim row. The comparator offset at the
       folder input stays open after three redesigns (failure note 4.12),
       and it left two of eight whole samples at ff_hot above 0.3 LSB on
       the netlist before the RC track delay line (failure note 1.11).
   * - R18
     - critical
     - A search at zero level shift left Vos (1 - A(0)/A(L)) in conversion,
       0.17 LSB for a 10 mV offset at ff_hot.
     - The trimmed crossing of a three-sigma offset moves at most 0.04 LSB
       between zero shift and the corner's shift.
     - ``preamp_shift`` bench and row at every corner.
   * - R19
     - critical
     - One pass from preamplifier 0 to 15 left each trimmed crossing moved
       by the later trim of its ring neighbour.
     - The search by folder groups trims one preamplifier in each folder at
       once, with the bus parked away from every other crossing, so the ring
       carries no current at the end of a group, and ends each group with a
       frozen check of one step per member (R20).
     - ``logic`` bench (groups, members and trims), and the per-preamplifier
       crossings printed by every whole trim run (README, section 2).

4. Findings on the corners-and-core landings
============================================

The landings that drew fold_core and added the out-of-range preamplifiers,
the transfer bench and the crossed corners were reviewed by reading their
netlists, benches and logic, by a fresh-clone CI run, and by runs of the
landed converter outside its own benches. Each finding below was fixed in
the plan. No limit of the specification was eased. The table names the row
or run that now covers each one.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20
     - critical
     - A whole trim sample of the one-at-a-time search cost 80 to 100 CPU
       minutes (289 search clocks), so CI stopped each of the 24 samples at
       1,500 timepoints and the calibration row had no figure.
     - The search trims one preamplifier in each folder at once, in five
       groups with PL and PH (112 clocks without noise), the trim DAC was
       rebuilt on one shared line, and each trim sample is three runs on
       the split top level (edefa_analog and edefa).
     - Row ``search_clocks`` (logic bench), ``trim`` bench (first ramp of
       each of the 24 samples in CI) and ``trim_nominal`` bench (one whole
       sample without mismatch at every corner). The 24 whole samples
       (``make trim-samples``) still exceed the CI budget, so
       ``zero_crossing_after_trim`` stays open with the measured CPU time.
   * - R21
     - critical
     - VALID rose on the edge at which BUSY fell, while the pipeline still
       held decisions taken during the search and the T/H was coming back.
     - VALID stays low for 8 clocks after BUSY falls.
     - ``logic`` bench (VALID low for exactly 8 clocks), row
       ``calibration_exit`` of ``trim_nominal`` at every corner.
   * - R22
     - critical
     - Each DAC's own gate line drained in power-down and took several
       hundred nanoseconds to recharge, so a trimmed die converted with its
       trims partly lost after VALID rose.
     - One DAC gate line for all 18 DACs and the two end shifts, held by a
       keeper in power-down. The wake-up bench starts from the power-down
       operating point, the state that a sleep of any length ends in.
     - Rows ``dac_wake`` (codes 0 and 31, 200 ns after release from the
       power-down operating point) and ``wakeup`` at every corner.
   * - R23
     - major
     - PL and PH were never trimmed, and their offsets reach transitions 1
       and 63 with a ring weight of about 0.3.
     - PL and PH are searched like the others, and their outward shift is
       a fixed source that is off while BUSY is high.
     - Rows ``end_crossing_nominal`` (every corner), ``endshift`` and
       ``end_crossing_after_trim`` (open with the trim row).
   * - R24
     - major
     - The DAC rows ran on the nominal netlist, where a binary DAC of equal
       units is exact by construction.
     - Units and balance sources sized for the budget, every unit steered
       on the shared line.
     - Rows ``dac_step``, ``dac_step_largest``, ``dac_monotonic`` and the
       half-step rows over the eight seeds at every corner.
   * - R25
     - major
     - CAL was sampled by CLK alone, so a pulse with CLK stopped or shorter
       than a clock was lost.
     - A flop clocked by CAL holds the request until the search starts.
     - ``logic`` bench cases: CAL with CLK stopped and CAL shorter than a
       clock.
   * - R26
     - major
     - The shift row placed its offset on a reference input, where the
       trim current cancels it at any level shift.
     - The shift bench also places the offset at the output.
     - Waits for the next redesign of the preamplifier (listed in
       ``signoff/pending``).
   * - R27
     - major
     - The isolated wells have no well junctions in the netlists, and the
       fold_core dummies, folder 3 tap tracks and load resistors are not
       drawn as the plan asks.
     - Well diodes on every isolated well, and at the next drawing
       diffusion dummies, paired tap tracks between shields and
       common-centroid loads.
     - Waits for the next drawing of fold_core and the next redesign of
       the preamplifier (listed in ``signoff/pending``).
   * - R28
     - major
     - A search requested right after power-up ran on a DAC gate line far
       below its level and left wrong trims.
     - The datasheet asks for CAL 25 us after power-up.
     - Rows ``startup_dac_line`` and ``startup_dac_line_fine``.
